"""The 2 kV stress and the power-on ramps, run on the model or on the transistors from the same decks."""

import re
from pathlib import Path


from mirail.figures import hbm_vdda_gnda, recovery as recovery_figures
from mirail.measure import peak, read_waveform
from mirail.model import spice

BENCHES = spice.ROOT / "benches"
CELL_INCLUDE = re.compile(r"^\.include\s+\.\./cells/\S+\s*$", re.IGNORECASE | re.MULTILINE)
HBM_SOURCE = "Vhbm hbm 0 pwl 0 0 10n 2k"

RAMP_VDD = 3.6


def bench_deck(bench, chip_lines):
    """A bench deck of benches/ with its cell include replaced by chip_lines (transistors or model)."""
    text = (BENCHES / f"{bench}.sp").read_text()
    if len(CELL_INCLUDE.findall(text)) != 1:
        raise spice.SimulationError(f"benches/{bench}.sp: expected one include of a cell")
    return CELL_INCLUDE.sub(lambda _: chip_lines, text)


def hbm(folder, chip_lines, osdi=(), volts=2000.0, kit=True):
    """The hbm_vdda_gnda bench at volts (the bench's own stress is +2 kV); returns its figures."""
    deck = bench_deck("hbm_vdda_gnda", chip_lines)
    if HBM_SOURCE not in deck:
        raise spice.SimulationError("benches/hbm_vdda_gnda.sp: the HBM source is not the one expected")
    deck = deck.replace(HBM_SOURCE, f"Vhbm hbm 0 pwl 0 0 10n {volts:g}")
    spice.run(deck, folder, "hbm_vdda_gnda", osdi=osdi, kit=kit)
    return hbm_vdda_gnda.measure(Path(folder))


RAMP_SOURCE = "Vsup sup 0 pwl 0 0 100u {vdd}"
RAMP_TRAN = ".tran 10n 120u 0 100n"


def ramp_deck(chip_lines, rise, vdd=RAMP_VDD):
    """The ramp bench with a supply ramp of rise seconds to vdd, recorded to 1.2 times rise."""
    deck = bench_deck("ramp", chip_lines)
    if RAMP_SOURCE not in deck or RAMP_TRAN not in deck:
        raise spice.SimulationError("benches/ramp.sp: the supply or the transient is not the one expected")
    deck = deck.replace(RAMP_SOURCE, f"Vsup sup 0 pwl 0 0 {rise:g} {vdd:g}")
    return deck.replace(RAMP_TRAN, f".tran {rise / 1e4:g} {1.2 * rise:g} 0 {rise / 1e3:g}")


def ramp(folder, chip_lines, rise, osdi=(), vdd=RAMP_VDD):
    """Highest clamp current (A) over a power-on ramp of rise seconds to vdd, and when it comes."""
    spice.run(ramp_deck(chip_lines, rise, vdd), folder, "ramp", osdi=osdi)
    wave = read_waveform(Path(folder) / "ramp.dat", ["v(vdda_pad)", "i(vclamp)"])
    at, current = peak(wave["time"], wave["i(vclamp)"])
    return {"iclamp_max_a": current, "at_s": at, "final_v": float(wave["v(vdda_pad)"][-1])}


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
