"""The 2 kV stress matrix on the unpowered chip, on transistors or on the model."""

from collections import namedtuple
from pathlib import Path

import numpy as np

from mirail.figures.hbm_vdda_gndd import oxide_voltage
from mirail.measure import MeasurementError, peak, read_waveform, value_at, worst
from mirail.model import spice

RECORD_S = 2e-6
HBM_V = 2000

# zap: the pad behind the HBM network, reference: the pad the stress returns from
Stress = namedtuple("Stress", "zap reference sign")

CASES = {
    "vdda_gnda_pos": Stress("vdda_pad", "gnda", 1),
    "vdda_gnda_neg": Stress("vdda_pad", "gnda", -1),
    "vdda_gndd_pos": Stress("vdda_pad", "gndd", 1),
    "vdda_gndd_neg": Stress("vdda_pad", "gndd", -1),
    "gnda_gndd_pos": Stress("gnda", "gndd", 1),
    "gnda_gndd_neg": Stress("gnda", "gndd", -1),
}

PAD_NAMES = {"vdda_pad": "VDDA", "gnda": "GNDA", "gndd": "GNDD"}

# Each copy of the chip carries the extra load on one output and writes its own file.
COPIES = {"out": "xout", "outb": "xoutb"}

NODES = ["vdda_pad", "vdda", "gnda", "gndd", "in", "xls.inb", "out", "outb"]
CURRENTS = {"iclamp": "vclamp", "ilink": "vlink"}


CHIP = """\
.subckt stressed_chip tester extra_out=0 extra_outb=0

* HBM network: 100 pF behind 1500 ohm, 10 ns edge
Vhbm hbm tester pwl 0 0 10n {level}
Chbm hbm hbm_c 100p
Rhbm hbm_c {zap} 1500

* stress return
Vreturn {reference} tester 0

* VDDA bus and on-chip decoupling
XRBUS vdda_pad vdda Rparasitic R=0.5
XCDEC vdda gnda cap_cmim w=182.6u l=182.6u

* clamp and its array wiring
XRWA vdda vdda_clamp Rparasitic R=0.04
Vclamp vdda_clamp vdda_port 0
XCLAMP vdda_port gnda_clamp esd_clamp
XRWG gnda_clamp gnda Rparasitic R=0.04

* ground link, current counted from GNDA to GNDD
Vlink gnda gnda_link 0
XLINK gnda_link gndd ground_link

* VDDD floats on its own decoupling, 20 pF
XCDD vddd gndd cap_cmim w=115.5u l=115.5u

* level shifter, input held low by its driver's output resistance
Rin in gndd 10k
XLS vddd gndd vdda gnda in out outb level_shifter

* next stage on each output, an hv inverter and its wire
XMNO next_out out gnda gnda sg13_hv_nmos w=2u l=0.45u ng=1
XMPO next_out out vdda vdda sg13_hv_pmos w=5u l=0.4u ng=1
XCO out gnda cparasitic c={{20f + extra_out}}
XMNB next_outb outb gnda gnda sg13_hv_nmos w=2u l=0.45u ng=1
XMPB next_outb outb vdda vdda sg13_hv_pmos w=5u l=0.4u ng=1
XCB outb gnda cparasitic c={{20f + extra_outb}}
.ends stressed_chip
"""


def describe(case):
    stress = CASES[case]
    sign = "+" if stress.sign > 0 else "-"
    return f"{PAD_NAMES[stress.zap]} to {PAD_NAMES[stress.reference]}, {sign}{HBM_V / 1000:g} kV"


def vectors(copy):
    prefix = COPIES[copy]
    names = [f"v({prefix}.{node})" for node in NODES]
    return names + [f"i(v.{prefix}.{source})" for source in CURRENTS.values()]


def deck(case, chip_lines, record=RECORD_S):
    """Deck text of one case. chip_lines must bring the kit's passives and hv MOS as well as the cells."""
    if case not in CASES:
        raise ValueError(f"no stress case {case!r}; the cases are {', '.join(CASES)}")
    stress = CASES[case]
    chip = CHIP.format(level=f"{stress.sign * HBM_V:d}", zap=stress.zap, reference=stress.reference)

    saves = " ".join(name for copy in COPIES for name in vectors(copy))
    writes = "\n".join(f"wrdata {case}_{copy}.dat {' '.join(vectors(copy))}" for copy in COPIES)
    return f"""\
* stress matrix {case}: {describe(case)} HBM on the unpowered chip, every other pad floating
{chip_lines}

* Nothing drives the latch during a stress, so a symmetric latch would sit with both
* outputs a threshold below VDDA. Each copy carries 10 fF more on one output, which tips
* its latch the other way, and the measurement takes the worse of the two.
{chip}
XOUT 0 stressed_chip extra_out=10f
XOUTB 0 stressed_chip extra_outb=10f

.control
save {saves}
* Steps are capped at 1 ns. Against a 0.1 ns cap the voltages of the six cases move by
* 2 mV at most and the stress currents by 0.1 %, in a seventh of the run time.
tran 0.1n {record:g} 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=7
{writes}
.endc

.end
"""


def read_copy(folder, case, copy, record=RECORD_S):
    names = vectors(copy)
    wave = read_waveform(Path(folder) / f"{case}_{copy}.dat", names, stop=record)
    keys = NODES + list(CURRENTS)
    return wave["time"], {key: wave[name] for key, name in zip(keys, names)}


def extreme(time, values):
    """The sample of largest magnitude, with its sign."""
    at, _ = peak(time, np.abs(values))
    return value_at(time, values, at)


def measure(folder, case, record=RECORD_S):
    if case not in CASES:
        raise ValueError(f"no stress case {case!r}; the cases are {', '.join(CASES)}")
    stress = CASES[case]
    copies = {copy: read_copy(folder, case, copy, record) for copy in COPIES}

    # pad to pad, furthest in the stress's direction over both copies
    pads = {copy: peak(time, stress.sign * (nodes[stress.zap] - nodes[stress.reference]))[1]
            for copy, (time, nodes) in copies.items()}
    _, reach = worst(pads)
    if reach <= 0:
        raise MeasurementError(
            f"{case}: the pads never moved in the stress's direction (at most {reach:g} V that way)")

    def largest(signal):
        return max((extreme(time, signal(nodes)) for time, nodes in copies.values()), key=abs)

    oxide = {copy: oxide_voltage(time, nodes) for copy, (time, nodes) in copies.items()}
    return {
        "peak_v": stress.sign * reach,
        "vdda_gnda_peak_v": largest(lambda nodes: nodes["vdda"] - nodes["gnda"]),
        "gnda_gndd_peak_v": largest(lambda nodes: nodes["gnda"] - nodes["gndd"]),
        "iclamp_peak_a": largest(lambda nodes: nodes["iclamp"]),
        "ilink_peak_a": largest(lambda nodes: nodes["ilink"]),
        "ls_vox_max_v": worst(oxide)[1],
    }


def run_case(case, folder, chip_lines, osdi=(), record=RECORD_S):
    spice.run(deck(case, chip_lines, record), folder, case, osdi=osdi)
    return measure(folder, case, record)
