"""Bandgap sign-off view for the shared sign-off stage (oxladder/signoff/stage.py):
the cell laid out whole (layout.py), extracted in place of the generator's sub-circuit in
every bandgap bench that defines it (Monte Carlo excepted)."""
from __future__ import annotations

from oxladder.signoff.stage import View, whole_cell_view

from . import generator, layout


def view(outdir, inputs, faults=()) -> View:
    return whole_cell_view(layout, generator, outdir, inputs, faults)
