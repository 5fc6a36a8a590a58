"""Top sign-off view for the shared sign-off stage (oxladder/signoff/stage.py).

The top is placed and routed (layout.py): every block as a sub-cell, the glue devices,
every net between the blocks routed in one channel, the blocks' supplies tied to the
vdd/vss rings.  The stage judges it like any block: Magic and KLayout full DRC, LVS
against layout.lvs_circuit() (the top generator's Circuit, hierarchical, each block the
sub-circuit its own sign-off LVS uses) and the outline area (spec row top.area).

Extraction, only in the full form (``--form full``), re-run at typical only: PEX_BENCHES
on a C-ONLY extraction (devices and wiring capacitance, no wiring resistance).  Why not
R+C: the top's flattened R+C netlist (27.6 k resistors, 12.4 k capacitors, 8.6 s to
extract) did not simulate: at tt the step bench's transient operating point failed
("timestep too small") under KLU and ran past the 30-minute bench timeout without it, and
the noise bench ran past 30 minutes too (2026-12-16).  Each block's own sign-off holds its
figures on its R+C extraction.  Why not in the short form: the C-only step bench alone
costs about 8.6 CPU-minutes at tt (415 s wall; the schematic one about 1 CPU-minute),
more than ``make test`` can spend on it.
"""
from __future__ import annotations

from oxladder.signoff.stage import PexTarget, View

from . import layout as L
from .generator import known_faults

PEX_BENCHES = ("step",)


def view(outdir, inputs, faults=(), blocks=None) -> View:
    """``blocks``: block layouts already built for the same inputs (tests reuse them)."""
    r = L.layout(outdir, inputs, tuple(f for f in faults if f in L.FAULTS), blocks=blocks)
    circ = r["circuit"]
    full = getattr(inputs, "form", "short") == "full"
    # a generator fault has no layout: the layout is clean, so its extraction would not
    # stand for the faulted circuit (as stage.whole_cell_view)
    gen_faults = [f for f in faults if f in known_faults()]
    target = PexTarget(circ.name, list(circ.ports), benches=PEX_BENCHES, resistance=False,
                       typical_only=True) if full and not gen_faults else None
    v = View(dir=r["dir"], cell=r["name"], gds=r["gds"], circuit=r["lvs_circuit"], area_um2=r["area_um2"],
             pex=target, bench_faults=tuple(gen_faults))
    v.blocks = r["blocks"]      # the block layouts built for it (tests reuse them)
    return v
