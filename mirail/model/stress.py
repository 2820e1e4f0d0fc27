"""The 2 kV stresses and the power-on ramps, run on the model or on the transistors from the same decks."""

import re
from pathlib import Path

from mirail.figures import hbm_vdda_gnda, recovery as recovery_figures
from mirail.measure import peak, read_waveform, value_at_peak, worst
from mirail.model import spice

BENCHES = spice.ROOT / "benches"
CELL_INCLUDE = re.compile(r"^\.include\s+\.\./cells/\S+\s*$", re.IGNORECASE | re.MULTILINE)
CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.IGNORECASE | re.MULTILINE | re.DOTALL)
HBM_SOURCE = "Vhbm hbm 0 pwl 0 0 10n 2k"


def bench_deck(bench, chip_lines):
    """A bench deck of benches/ with its cell includes replaced by chip_lines (transistors or model)."""
    text = (BENCHES / f"{bench}.sp").read_text()
    includes = CELL_INCLUDE.findall(text)
    if not includes:
        raise spice.SimulationError(f"benches/{bench}.sp: no include of a cell")
    first = text.index(includes[0])
    text = text[:first] + chip_lines + CELL_INCLUDE.sub("", text[first + len(includes[0]):])
    return text


def hbm(folder, chip_lines, osdi=(), volts=2000.0, kit=True):
    """The hbm_vdda_gnda bench at volts (the bench's own stress is +2 kV); returns its figures."""
    deck = bench_deck("hbm_vdda_gnda", chip_lines)
    if HBM_SOURCE not in deck:
        raise spice.SimulationError("benches/hbm_vdda_gnda.sp: the HBM source is not the one expected")
    deck = deck.replace(HBM_SOURCE, f"Vhbm hbm 0 pwl 0 0 10n {volts:g}")
    spice.run(deck, folder, "hbm_vdda_gnda", osdi=osdi, kit=kit)
    return hbm_vdda_gnda.measure(Path(folder))


# the copies of the chip in hbm_vddd_gndd and the sign of their stress
VDDD_COPIES = {"xout": 1, "xoutb": 1, "xneg": -1}
VDDD_SIGNALS = {"pad": "v({copy}.vddd_pad)", "gndd": "v({copy}.gndd)", "stress": "i(v.{copy}.vhbm)",
                "iclamp": "i(v.{copy}.vclamp)"}


def vddd_deck(chip_lines):
    """The hbm_vddd_gndd bench with a control block that records the pads and currents alone.

    The bench's own block also saves the VDDD clamp's inner nodes, which the model does not have.
    """
    deck = bench_deck("hbm_vddd_gndd", chip_lines)
    blocks = CONTROL.findall(deck)
    if len(blocks) != 1:
        raise spice.SimulationError(f"benches/hbm_vddd_gndd.sp: {len(blocks)} control blocks, one expected")
    runs = [line.strip() for line in blocks[0].splitlines() if line.strip().lower().startswith("tran ")]
    if len(runs) != 1:
        raise spice.SimulationError(f"benches/hbm_vddd_gndd.sp: {len(runs)} tran lines, one expected")
    for copy in VDDD_COPIES:
        if not re.search(rf"^{copy}\s+0\s+stressed_chip\b", deck, re.IGNORECASE | re.MULTILINE):
            raise spice.SimulationError(f"benches/hbm_vddd_gndd.sp: no copy {copy} of the chip")

    lines = [".control"]
    for copy in VDDD_COPIES:
        vectors = " ".join(signal.format(copy=copy) for signal in VDDD_SIGNALS.values())
        lines.append(f"save {vectors}")
    lines += [runs[0], "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for copy in VDDD_COPIES:
        vectors = " ".join(signal.format(copy=copy) for signal in VDDD_SIGNALS.values())
        lines.append(f"wrdata hbm_vddd_gndd_{copy}.dat {vectors}")
    lines.append(".endc")
    return CONTROL.sub(lambda _: "\n".join(lines), deck)


def vddd_figures(folder, stop=2e-6):
    """Peak VDDD pad to GNDD of the worse +2 kV copy, its clamp current at the stress-current peak,
    and the lowest pad voltage of the -2 kV copy."""
    waves = {}
    for copy in VDDD_COPIES:
        columns = {name: signal.format(copy=copy) for name, signal in VDDD_SIGNALS.items()}
        wave = read_waveform(Path(folder) / f"hbm_vddd_gndd_{copy}.dat", list(columns.values()), stop=stop)
        waves[copy] = (wave["time"], {name: wave[column] for name, column in columns.items()})

    positive = {copy: waves[copy] for copy, sign in VDDD_COPIES.items() if sign > 0}
    highest = {copy: peak(time, signals["pad"] - signals["gndd"])[1] for copy, (time, signals) in positive.items()}
    worse, peak_v = worst(highest)
    time, signals = positive[worse]
    negative = [waves[copy] for copy, sign in VDDD_COPIES.items() if sign < 0]
    lowest = max(peak(time, signals["gndd"] - signals["pad"])[1] for time, signals in negative)
    return {"peak_v": peak_v,
            "iclamp_at_peak_a": value_at_peak(time, -signals["stress"], signals["iclamp"]),
            "negative_peak_v": -lowest}


def vddd_hbm(folder, chip_lines, osdi=()):
    """The hbm_vddd_gndd bench on the chip of chip_lines; returns its peaks."""
    spice.run(vddd_deck(chip_lines), folder, "hbm_vddd_gndd", osdi=osdi)
    return vddd_figures(folder)


# each ramp bench: its supply line, whose top is a .param of the deck, and its rail
RAMP_BENCHES = {"ramp": ("Vsup sup 0 pwl 0 0 100u {{{top}}}", "vdd", "vdda"),
                "ramp_vddd": ("Vsup sup 0 pwl 0 0 100u {{{top}}}", "vddd", "vddd")}
RAMP_TRAN = ".tran 10n 120u 0 100n"


def ramp_top(bench, text):
    """The supply that the ramp bench rises to, from its own .param line."""
    _, name, _ = RAMP_BENCHES[bench]
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise spice.SimulationError(f"benches/{bench}.sp: {len(found)} .param lines for {name}, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise spice.SimulationError(f"benches/{bench}.sp: {name} = {found[0]} is not a number") from None


def ramp_deck(chip_lines, rise, bench="ramp"):
    """The ramp bench with a supply ramp of rise seconds to the bench's own top, recorded to 1.2 times rise."""
    if bench not in RAMP_BENCHES:
        raise ValueError(f"no ramp bench {bench!r}; the ramps are {', '.join(RAMP_BENCHES)}")
    source, name, _ = RAMP_BENCHES[bench]
    source = source.format(top=name)
    deck = bench_deck(bench, chip_lines)
    if source not in deck or RAMP_TRAN not in deck:
        raise spice.SimulationError(f"benches/{bench}.sp: the supply or the transient is not the one expected")
    top = ramp_top(bench, deck)
    deck = deck.replace(source, f"Vsup sup 0 pwl 0 0 {rise:g} {top:g}")
    return deck.replace(RAMP_TRAN, f".tran {rise / 1e4:g} {1.2 * rise:g} 0 {rise / 1e3:g}")


def ramp(folder, chip_lines, rise, osdi=(), bench="ramp"):
    """Highest clamp current (A) over a power-on ramp of rise seconds, and when it comes."""
    spice.run(ramp_deck(chip_lines, rise, bench), folder, bench, osdi=osdi)
    pad = f"v({RAMP_BENCHES[bench][2]}_pad)"
    wave = read_waveform(Path(folder) / f"{bench}.dat", [pad, "i(vclamp)"], stop=1.2 * rise)
    at, current = peak(wave["time"], wave["i(vclamp)"])
    return {"iclamp_max_a": current, "at_s": at, "final_v": float(wave[pad][-1])}


RECOVERY_TRAN = ".tran 0.1n 40u 0 10n"


def recovery(folder, chip_lines, osdi=(), max_step=None):
    """The recovery bench: switch-on in 10 ns, then a 2 kV stress at 15 us, stiff and inductive supply.

    max_step replaces the bench's own cap on the time step.
    """
    deck = bench_deck("recovery", chip_lines)
    if max_step is not None:
        if RECOVERY_TRAN not in deck:
            raise spice.SimulationError("benches/recovery.sp: the transient is not the one expected")
        deck = deck.replace(RECOVERY_TRAN, RECOVERY_TRAN.rsplit(" ", 1)[0] + f" {max_step:g}")
    spice.run(deck, folder, "recovery", osdi=osdi)
    return recovery_figures.measure(Path(folder))
