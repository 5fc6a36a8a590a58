"""Top sign-off view for the shared sign-off stage (oxladder/signoff/stage.py).

The top is placed and routed (layout.py): every block as a sub-cell, the glue devices,
every net between the blocks routed in one channel, the blocks' supplies tied to the
vdd/vss rings.  The stage judges it like any block: Magic and KLayout full DRC, LVS
against layout.lvs_circuit() (the top generator's Circuit, hierarchical, each block the
sub-circuit its own sign-off LVS uses) and the outline area (spec row top.area).

Extraction, only in the full form (``--form full``): PEX_BENCHES re-run on the flattened
R+C extraction (devices, wiring resistance and capacitance) at PEX_CONDITIONS, with every
wiring resistor below R_MIN ohm shorted first (pex.reduce_rc; a resistor between two ports
stays).  Why reduced: the unreduced netlist (27.6 k R, 12.4 k C, about 8 s to extract) did
not simulate: at tt the step bench's transient operating point failed ("timestep too
small") under KLU and ran past the 30-minute bench timeout without it (2026-12-16).
Shorting the sub-R_MIN resistors (7.8 k of them: vias, contacts and short metal pieces
of the supplies and channel tracks) leaves 19.8 k R and 6.2 k C (parallel capacitors
summed), the stiffest time constants gone; the step bench then simulates at tt.  What the
shorting costs was measured against R_MIN = 1 ohm (see docs/signoff.md).  Why not in the
short form: the step bench on it costs several CPU-minutes per condition, more than
``make test`` can spend; the test module extracts and reduces it (seconds) without
simulating.  The noise benches are not re-run (they ran past 30 minutes on the unreduced
netlist; .noise has no KLU in ngspice 45).
"""
from __future__ import annotations

from oxladder.signoff.stage import PexTarget, View

from . import layout as L
from .generator import known_faults

PEX_BENCHES = ("step",)
R_MIN = 1.0             # ohm: wiring resistors below it are shorted (pex.reduce_rc)
# typical and the two extreme corners of the short form
PEX_CONDITIONS = ("tt_27C_1v8", "ss_125C_1v62", "ff_m40C_1v98")


def view(outdir, inputs, faults=(), blocks=None) -> View:
    """``blocks``: block layouts already built for the same inputs (tests reuse them)."""
    r = L.layout(outdir, inputs, tuple(f for f in faults if f in L.FAULTS), blocks=blocks)
    circ = r["circuit"]
    full = getattr(inputs, "form", "short") == "full"
    # a generator fault has no layout: the layout is clean, so its extraction would not
    # stand for the faulted circuit (as stage.whole_cell_view)
    gen_faults = [f for f in faults if f in known_faults()]
    target = PexTarget(circ.name, list(circ.ports), benches=PEX_BENCHES, rmin=R_MIN,
                       conditions=PEX_CONDITIONS) if full and not gen_faults else None
    v = View(dir=r["dir"], cell=r["name"], gds=r["gds"], circuit=r["lvs_circuit"], area_um2=r["area_um2"],
             pex=target, bench_faults=tuple(gen_faults))
    v.blocks = r["blocks"]      # the block layouts built for it (tests reuse them)
    return v
