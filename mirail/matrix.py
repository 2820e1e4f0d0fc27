"""The 2 kV stress matrix on the unpowered chip of benches/hbm_vdda_gndd.sp, every pair of pads.

Run by signoff as a command bench (python3 -m mirail.matrix) in $SIGNOFF_DIR, once a corner, on
the cells of $SIGNOFF_NETLIST, its cases side by side (mirail.model.spice.side_by_side). A failed
simulation or measurement ends it with a non-zero status.
"""

import re
import sys
from collections import namedtuple
from functools import cached_property
from pathlib import Path
from time import monotonic

import numpy as np

from mirail import oxide
from mirail.measure import MeasurementError, WaveformError, peak, read_waveform, value_at, worst
from mirail.model import spice
from mirail.post import command_main

BENCH = spice.ROOT / "benches" / "hbm_vdda_gndd.sp"
RECORD_S = 2e-6
HBM_V = 2000

# zap: the pad behind the HBM network, reference: the pad the stress returns from
Stress = namedtuple("Stress", "zap reference sign")

PADS = {"vdda_pad": "VDDA", "gnda": "GNDA", "gndd": "GNDD", "vddd_pad": "VDDD"}
DOMAINS = {"vdda_pad": "analog", "gnda": "analog", "gndd": "digital", "vddd_pad": "digital"}

PAIRS = {
    "vdda_gnda": ("vdda_pad", "gnda"),
    "vdda_gndd": ("vdda_pad", "gndd"),
    "gnda_gndd": ("gnda", "gndd"),
    "vddd_gndd": ("vddd_pad", "gndd"),
    "vddd_gnda": ("vddd_pad", "gnda"),
    "vdda_vddd": ("vdda_pad", "vddd_pad"),
}
CASES = {f"{pair}_{name}": Stress(zap, reference, sign)
         for pair, (zap, reference) in PAIRS.items() for name, sign in (("pos", 1), ("neg", -1))}

# Each copy of the chip carries the extra load on one output and writes its own file.
COPIES = {"out": "xout", "outb": "xoutb"}

CHIP_SUBCIRCUIT = re.compile(r"^\.subckt stressed_chip\b.*?^\.ends stressed_chip\s*$",
                             re.IGNORECASE | re.MULTILINE | re.DOTALL)


class Chip:
    """The bench's stressed_chip, less one paragraph (leave_out, its first line), with the
    zero-volt sources it counts current in, the rails it reports and the cells whose gate oxide
    it measures."""

    def __init__(self, currents, rails, probed, leave_out=None, bench=BENCH):
        self.currents = currents
        self.rails = rails
        self.probed = probed
        self.leave_out = leave_out
        self.bench = Path(bench)

    @cached_property
    def text(self):
        found = CHIP_SUBCIRCUIT.findall(self.bench.read_text())
        if len(found) != 1:
            raise spice.SimulationError(f"{self.bench}: {len(found)} stressed_chip subcircuits, one expected")
        if self.leave_out is None:
            return found[0]
        paragraphs = found[0].split("\n\n")
        kept = [paragraph for paragraph in paragraphs if not paragraph.startswith(self.leave_out)]
        if len(kept) != len(paragraphs) - 1:
            raise spice.SimulationError(f"{self.bench}: no single paragraph '{self.leave_out}' in stressed_chip")
        return "\n\n".join(kept)

    @cached_property
    def devices(self):
        """The devices whose gate oxide is measured, named below one copy of the chip."""
        return oxide.devices_in(self.text, "stressed_chip", self.probed)

    @cached_property
    def nodes(self):
        """Node names read from each copy: the pads, the rails and every probed device's terminals."""
        names = list(PADS) + [node for rail in self.rails for node in rail] + oxide.nodes(self.devices)
        return list(dict.fromkeys(names))

    def vectors(self, copy):
        prefix = COPIES[copy]
        return ([f"v({prefix}.{node})" for node in self.nodes]
                + [f"i(v.{prefix}.{source})" for source in self.currents.values()])


# esd_clamp's devices are not probed: it is simulated from its extraction, one flat core.
WHOLE_CHIP = Chip(
    currents={"iclamp": "vclamp", "idiode": "vdiode", "ilink": "vlink",
              "iclamp12": "vclamp12", "idiode12": "vdiode12"},
    rails=(("vdda", "gnda"), ("gnda", "gndd"), ("vddd", "gndd")),
    probed=("level_shifter", "esd12_clamp"),
)


def describe(case):
    stress = CASES[case]
    sign = "+" if stress.sign > 0 else "-"
    return f"{PADS[stress.zap]} to {PADS[stress.reference]}, {sign}{HBM_V / 1000:g} kV"


def crosses_link(case):
    stress = CASES[case]
    return DOMAINS[stress.zap] != DOMAINS[stress.reference]


def stressed(text, case):
    """The chip's text with its HBM network on the case's pads."""
    stress = CASES[case]
    lines = {
        "vhbm": f"Vhbm hbm tester pwl 0 0 10n {stress.sign * HBM_V:d}",
        "rhbm": f"Rhbm hbm_c {stress.zap} 1500",
        "vreturn": f"Vreturn {stress.reference} tester 0",
    }
    names = [line.split()[0].lower() if line.strip() else "" for line in text.splitlines()]
    for name in lines:
        if names.count(name) != 1:
            raise spice.SimulationError(f"stressed_chip: {names.count(name)} elements {name}, one expected")
    out = [lines.get(name, line) for name, line in zip(names, text.splitlines())]
    return "\n".join(out)


def deck(case, chip_lines, chip=WHOLE_CHIP, record=RECORD_S):
    """Deck text of one case. chip_lines must bring the kit's passives and MOS as well as the cells."""
    if case not in CASES:
        raise ValueError(f"no stress case {case!r}; the cases are {', '.join(CASES)}")
    body = stressed(chip.text, case)
    saves = "\n".join(f"save {' '.join(chip.vectors(copy))}" for copy in COPIES)
    writes = "\n".join(f"wrdata {case}_{copy}.dat {' '.join(chip.vectors(copy))}" for copy in COPIES)
    return f"""\
* stress matrix {case}: {describe(case)} HBM on the unpowered chip, every other pad floating
{chip_lines}

* Nothing drives the latch during a stress, so a symmetric latch would sit with both
* outputs a threshold below VDDA. Each copy carries 10 fF more on one output, which tips
* its latch the other way, and the measurement takes the worse of the two.
{body}

XOUT 0 stressed_chip extra_out=10f
XOUTB 0 stressed_chip extra_outb=10f

.control
{saves}
* Steps are capped at 1 ns. Against a 0.1 ns cap the voltages move by 2 mV at most and the
* stress currents by 0.1 % (the VDDA cases before the VDDD clamp, the VDDD cases at ss_hot),
* in a tenth of the run time.
tran 0.1n {record:g} 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=7
{writes}
.endc

.end
"""


def read_copy(folder, case, copy, chip=WHOLE_CHIP, record=RECORD_S):
    names = chip.vectors(copy)
    wave = read_waveform(Path(folder) / f"{case}_{copy}.dat", names, stop=record)
    keys = chip.nodes + list(chip.currents)
    return wave["time"], {key: wave[name] for key, name in zip(keys, names)}


def extreme(time, values):
    """The sample of largest magnitude, with its sign."""
    at, _ = peak(time, np.abs(values))
    return value_at(time, values, at)


def measure(folder, case, chip=WHOLE_CHIP, record=RECORD_S):
    """Figures of one case, and the worst sample of each oxide with its copy, device and nodes."""
    if case not in CASES:
        raise ValueError(f"no stress case {case!r}; the cases are {', '.join(CASES)}")
    stress = CASES[case]
    copies = {copy: read_copy(folder, case, copy, chip, record) for copy in COPIES}

    # pad to pad, furthest in the stress's direction over both copies
    pads = {copy: peak(time, stress.sign * (waves[stress.zap] - waves[stress.reference]))[1]
            for copy, (time, waves) in copies.items()}
    _, reach = worst(pads)
    if reach <= 0:
        raise MeasurementError(
            f"{case}: the pads never moved in the stress's direction (at most {reach:g} V that way)")
    figures = {"peak_v": stress.sign * reach}

    def largest(signal):
        return max((extreme(time, signal(waves)) for time, waves in copies.values()), key=abs)

    for high, low in chip.rails:
        figures[f"{high}_{low}_peak_v"] = largest(lambda waves: waves[high] - waves[low])
    for current in chip.currents:
        figures[f"{current}_peak_a"] = largest(lambda waves: waves[current])

    oxides = {}
    for kind in ("thick", "thin"):
        found = [(oxide.worst(time, waves, chip.devices, kind), copy) for copy, (time, waves) in copies.items()]
        oxides[kind] = max(found, key=lambda item: item[0].volts)
        figures[f"{kind}_oxide_v"] = oxides[kind][0].volts
    return figures, oxides


def run_case(case, folder, chip_lines, chip=WHOLE_CHIP, osdi=(), record=RECORD_S):
    spice.run(deck(case, chip_lines, chip, record), folder, case, osdi=osdi)
    return measure(folder, case, chip, record)


def where(case, kind, found):
    """Log line naming the device and the node pair that set one case's worst oxide."""
    sample, copy = found
    prefix = COPIES[copy]
    return (f"{case} {kind} oxide {sample.volts:.4g} V: {prefix}.{sample.device}, "
            f"gate v({prefix}.{sample.gate}) against v({prefix}.{sample.other})")


def run(folder, out=print):
    folder = Path(folder)
    chip_lines = spice.header_lines()
    figures = {}

    def timed(case):
        start = monotonic()
        return run_case(case, folder / case, chip_lines), monotonic() - start

    for case, ((case_figures, oxides), seconds) in zip(CASES, spice.side_by_side(timed, CASES)):
        out(f"{case} ({describe(case)}) took {seconds:.0f} s")
        for key, value in case_figures.items():
            figures[f"{case}_{key}"] = value
        for kind in ("thick", "thin"):
            out(where(case, kind, oxides[kind]))

    # overall, and the thick oxide of the cases whose current crosses the link
    overall = {
        "thick_oxide_max_v": ("thick", list(CASES)),
        "thin_oxide_max_v": ("thin", list(CASES)),
        "link_thick_oxide_max_v": ("thick", [case for case in CASES if crosses_link(case)]),
    }
    for name, (kind, cases) in overall.items():
        case, figures[name] = worst({case: figures[f"{case}_{kind}_oxide_v"] for case in cases})
        out(f"{name} from {case}")
    case, figures["peak_max_v"] = worst({case: abs(figures[f"{case}_peak_v"]) for case in CASES})
    out(f"peak_max_v from {case}")
    return figures


def main(argv=None):
    return command_main("python3 -m mirail.matrix", "matrix", run,
                        (spice.SimulationError, oxide.NetlistError, WaveformError, MeasurementError), argv)

if __name__ == "__main__":
    sys.exit(main())
