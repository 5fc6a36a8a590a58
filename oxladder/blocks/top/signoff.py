"""Top sign-off view for the shared sign-off stage (oxladder/signoff/stage.py).

The top is placed and routed (layout.py): every block as a sub-cell, the glue devices,
every net between the blocks routed in one channel, the blocks' supplies tied to the
vdd/vss rings.  The stage judges it like any block: Magic and KLayout full DRC, LVS
against layout.lvs_circuit() (the top generator's Circuit, hierarchical, each block the
sub-circuit its own sign-off LVS uses) and the outline area (spec row top.area).

No extraction in the view (pex=None): see layout.py / README for its cost.
"""
from __future__ import annotations

from oxladder.signoff.stage import View

from . import layout as L


def view(outdir, inputs, faults=(), blocks=None) -> View:
    """``blocks``: block layouts already built for the same inputs (tests reuse them)."""
    r = L.layout(outdir, inputs, tuple(f for f in faults if f in L.FAULTS), blocks=blocks)
    v = View(dir=r["dir"], cell=r["name"], gds=r["gds"], circuit=r["lvs_circuit"], area_um2=r["area_um2"],
             pex=None)
    v.blocks = r["blocks"]      # the block layouts built for it (tests reuse them)
    return v
