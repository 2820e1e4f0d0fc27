"""The six VDDA-domain cases of the stress matrix, on transistors or on the model.

The model does not hold the VDDD clamp yet, so both sides run the chip without it.
"""

from mirail import matrix
from mirail.matrix import RECORD_S, describe  # noqa: F401

CASES = {case: matrix.CASES[case] for case in (
    "vdda_gnda_pos", "vdda_gnda_neg", "vdda_gndd_pos", "vdda_gndd_neg", "gnda_gndd_pos", "gnda_gndd_neg")}

CHIP = matrix.Chip(
    currents={"iclamp": "vclamp", "idiode": "vdiode", "ilink": "vlink"},
    rails=(("vdda", "gnda"), ("gnda", "gndd")),
    probed=("level_shifter",),
    leave_out="* VDDD clamp",
)


def _check(case):
    if case not in CASES:
        raise ValueError(f"no stress case {case!r}; the cases are {', '.join(CASES)}")


def deck(case, chip_lines, record=RECORD_S):
    """Deck text of one case. chip_lines must bring the kit's passives and hv MOS as well as the cells."""
    _check(case)
    return matrix.deck(case, chip_lines, CHIP, record)


def _shifter_oxide(figures):
    figures["ls_vox_max_v"] = figures.pop("thick_oxide_v")
    del figures["thin_oxide_v"]
    return figures


def measure(folder, case, record=RECORD_S):
    """Figures of one case, with the level shifter's thick oxide as ls_vox_max_v."""
    _check(case)
    return _shifter_oxide(matrix.measure(folder, case, CHIP, record)[0])


def run_case(case, folder, chip_lines, osdi=(), record=RECORD_S):
    _check(case)
    return _shifter_oxide(matrix.run_case(case, folder, chip_lines, CHIP, osdi, record)[0])
