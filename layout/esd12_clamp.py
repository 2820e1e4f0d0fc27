"""Draws the esd12_clamp core as one leaf cell from the kit's PCells: python3 layout/esd12_clamp.py"""

import sys
from pathlib import Path

# driver devices, one line each: PCell, parameters, nets in the netlist's terminal order
DRIVER = {
    "XMP1": ("pmos", {"w": "2u", "l": "0.5u", "ng": 1}, "n1 det vddd vddd"),
    "XMN1": ("nmos", {"w": "2u", "l": "0.5u", "ng": 1}, "n1 det src1 gndd"),
    "XRS1": ("rhigh", {"w": "0.5u", "l": "20u", "b": 0}, "src1 gndd gndd"),
    "XMP2": ("pmos", {"w": "20u", "l": "0.13u", "ng": 2}, "n2 n1 vddd vddd"),
    "XMN2": ("nmos", {"w": "30u", "l": "0.13u", "ng": 3}, "n2 n1 gndd gndd"),
    "XMC2": ("nmosHV", {"w": "40u", "l": "10u", "ng": 4}, "gndd n2 gndd gndd"),
    "XCM": ("cmim", {"w": "25.8u", "l": "25.8u"}, "n1 nz"),
    "XRZ": ("rppd", {"w": "1u", "l": "1.5u", "b": 0}, "nz n2 gndd"),
    "XMK": ("pmos", {"w": "60u", "l": "0.13u", "ng": 6}, "n1 fd vddd vddd"),
    "XRF": ("rppd", {"w": "1u", "l": "40u", "b": 0}, "vddd fd gndd"),
    "XCF": ("cmim", {"w": "36.5u", "l": "36.5u"}, "fd gndd"),
    "XMP3": ("pmos", {"w": "160u", "l": "0.13u", "ng": 16}, "gate n2 vddd vddd"),
    "XMN3": ("nmos", {"w": "100u", "l": "0.13u", "ng": 10}, "gate n2 gndd gndd"),
    "XRPD": ("rppd", {"w": "1u", "l": "7.5u", "b": 0}, "gate gndd gndd"),
    "XMB": ("pmos", {"w": "1u", "l": "0.5u", "ng": 1}, "body n2 vddd vddd"),
}

# detector: four straight rppd segments and two cmims, as on VDDA
DETECTOR = {
    "rdet": ("rppd", {"w": "0.5u", "l": "73u", "b": 0}),
    "cdet": ("cmim", {"w": "81.6u", "l": "40.8u"}),
}

# array: Mn as 48 PCells of 15 fingers, six to a row
ARRAY = {"mn": ("nmosHV", {"w": "150u", "l": "0.45u", "ng": 15})}
ROWS, ROW_DEVICES = 8, 6

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from layout.drawing import Clamp, build  # noqa: E402


def main():
    return build(Clamp("esd12_clamp", "vddd", "gndd", DRIVER, DETECTOR, ARRAY, ROWS, ROW_DEVICES))


if __name__ == "__main__":
    sys.exit(main())
