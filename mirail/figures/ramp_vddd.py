"""Figures of the 0.1 ms VDDD power-up ramp."""

from mirail.figures.ramp import ramp_figures


def measure(folder):
    return ramp_figures(folder / "ramp_vddd.dat", "vddd")
