"""Top sign-off view for the shared sign-off stage (oxladder/signoff/stage.py).

Today the top is a FLOORPLAN (layout.py): every block as a sub-cell, the glue
devices, vdd/vss rings, DRC clean, but the nets between the blocks are not routed, so
there is no top LVS and no extraction.  The view is therefore ``floorplan_only``: the
stage gives the outline area (spec row top.area) only when both DRCs are clean, and
no DRC/LVS rows that would read as a sign-off.
"""
from __future__ import annotations

from oxladder.signoff.stage import View

from . import layout as L

NOT_SIGNED_OFF = "nets between blocks not routed: no top LVS, no extraction"


def view(outdir, inputs, faults=()) -> View:
    r = L.layout(outdir, inputs, tuple(f for f in faults if f in L.FAULTS))
    v = View(dir=r["dir"], cell=r["name"], gds=r["gds"], circuit=r["circuit"], area_um2=r["area_um2"],
             pex=None, floorplan_only=NOT_SIGNED_OFF)
    v.blocks = r["blocks"]      # the block layouts built for it (tests reuse them)
    return v
