"""Draws the esd_clamp core as one leaf cell from the kit's PCells: python3 layout/esd_clamp.py"""

import sys
from pathlib import Path

# driver devices, one line each: PCell, parameters, nets in the netlist's terminal order
DRIVER = {
    "XMP1": ("pmosHV", {"w": "4u", "l": "0.4u", "ng": 1}, "n1 det vdda vdda"),
    "XMN1": ("nmosHV", {"w": "4u", "l": "0.45u", "ng": 1}, "n1 det src1 gnda"),
    "XRS1": ("rhigh", {"w": "0.5u", "l": "60u", "b": 0}, "src1 gnda gnda"),
    "XMP2": ("pmosHV", {"w": "40u", "l": "0.4u", "ng": 4}, "n2 n1 vdda vdda"),
    "XMN2": ("nmosHV", {"w": "20u", "l": "0.45u", "ng": 2}, "n2 n1 gnda gnda"),
    "XMC2": ("nmosHV", {"w": "40u", "l": "10u", "ng": 4}, "gnda n2 gnda gnda"),
    "XCM": ("cmim", {"w": "25.8u", "l": "25.8u"}, "n1 nz"),
    "XRZ": ("rppd", {"w": "1u", "l": "1.5u", "b": 0}, "nz n2 gnda"),
    "XMK": ("pmosHV", {"w": "160u", "l": "0.4u", "ng": 16}, "n1 fd vdda vdda"),
    "XRF": ("rppd", {"w": "1u", "l": "40u", "b": 0}, "vdda fd gnda"),
    "XCF": ("cmim", {"w": "36.5u", "l": "36.5u"}, "fd gnda"),
    "XMP3": ("pmosHV", {"w": "410u", "l": "0.4u", "ng": 41}, "gate n2 vdda vdda"),
    "XMN3": ("nmosHV", {"w": "210u", "l": "0.45u", "ng": 21}, "gate n2 gnda gnda"),
    "XRPD": ("rppd", {"w": "1u", "l": "7.5u", "b": 0}, "gate gnda gnda"),
    "XMB": ("pmosHV", {"w": "3u", "l": "0.4u", "ng": 1}, "body n2 vdda vdda"),
}

# detector: rppd as straight segments in series, so that LVS and simulation see one length
DETECTOR_SEGMENTS = 4
DETECTOR = {
    "rdet": ("rppd", {"w": "0.5u", "l": "73u", "b": 0}),
    "cdet": ("cmim", {"w": "81.6u", "l": "40.8u"}),
}
DETECTOR_CAPS = 2

# array: Mn as 32 PCells of 15 fingers, four to a row
ARRAY = {"mn": ("nmosHV", {"w": "150u", "l": "0.45u", "ng": 15})}
ROWS, ROW_DEVICES = 8, 4

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from layout.drawing import Clamp, build  # noqa: E402


def main():
    clamp = Clamp("esd_clamp", "vdda", "gnda", DRIVER, DETECTOR, ARRAY, ROWS, ROW_DEVICES,
                  segments=DETECTOR_SEGMENTS, caps=DETECTOR_CAPS)
    # The GDS is written unmeasured: the planted fault topvia_on_one_spot must reach
    # python3 -m mirail.gds through its build, and a build that refused it would be no catch.
    return build(clamp, measure=False)


if __name__ == "__main__":
    sys.exit(main())
