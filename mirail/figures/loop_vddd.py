"""Figures of the VDDD clamp's loop bench, which writes the same sweep files as the loop bench."""

from mirail.figures.loop import measure  # noqa: F401
