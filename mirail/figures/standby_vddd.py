"""Figures of the VDDD standby bench."""

from mirail.figures.standby import standby_figures


def measure(folder):
    return standby_figures(folder / "standby_vddd.dat", "vddd")
