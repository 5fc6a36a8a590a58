"""Top sign-off view for the shared sign-off stage (oxladder/signoff/stage.py).

The top is placed and routed (layout.py): every block as a sub-cell, the glue devices,
every net between the blocks routed in one channel, the blocks' supplies tied to the
vdd/vss rings.  The stage judges it like any block: Magic and KLayout full DRC, LVS
against layout.lvs_circuit() (the top generator's Circuit, hierarchical, each block the
sub-circuit its own sign-off LVS uses) and the outline area (spec row top.area).

Extraction, in any form unless the run's plan says `pex: none` (`make test`'s plan does: it
costs more than the gate can spend): PEX_BENCHES re-run on the flattened
R+C extraction (devices, wiring resistance and capacitance) at PEX_CONDITIONS, with every
wiring resistor below R_MIN ohm shorted first (pex.reduce_rc; a resistor between two ports
stays; parallel capacitors summed).  Why reduced: the unreduced netlist (27.6 k R, 12.4 k C,
about 8 s to extract) did not simulate: at tt the step bench's transient operating point
failed ("timestep too small") under KLU and ran 30 minutes without an answer without it
(2026-12-16, earlier layout); on this layout it was still running after 11.8 CPU-minutes,
against 7.4 for the 1-ohm netlist (stopped, 2026-12-16).  Shorting the sub-ohm pieces (2.8 k
vias, contacts and short metal pieces) leaves 24.8 k R and 10.0 k C; the step figures at tt
are within 0.2 ns, 0.6 % (glitch) and 0.12 mV (full-scale value) of the 0.1-ohm netlist, while
10 ohm moved the full-scale value 4 mV (docs/signoff.md).  About 7-15 CPU-minutes a
condition, more than ``make test`` can spend; tests/test_signoff_top.py extracts and reduces it
(seconds) without simulating.  The code sweep and the noise benches are not re-run (.noise has
no KLU in ngspice 45; on the unreduced netlist they ran past 30 minutes): the flow reports them
MISSING at stage pex, and the unmet list carries them.
"""
from __future__ import annotations

from oxladder.signoff.stage import PexTarget, View

from . import layout as L
from .generator import known_faults

PEX_BENCHES = ("step",)
R_MIN = 1.0             # ohm: wiring resistors below it are shorted (pex.reduce_rc)
# typical and the two extreme corners of the short form
PEX_CONDITIONS = ("tt_27C_1v8", "ss_125C_1v62", "ff_m40C_1v98")


# the blocks laid out as sub-cells: the flow lays them out first and hands their views in
USES = ("bandgap", "bias", "opamp", "dac")


def view(outdir, inputs, faults=(), blocks=None, built=None) -> View:
    """``blocks``: block layouts already built for the same inputs (tests reuse them);
    ``built``: the flow's views of the blocks in USES (their layouts are reused)."""
    if blocks is None and built:
        blocks = {k: v.layout for k, v in built.items() if v is not None and v.layout is not None}
    r = L.layout(outdir, inputs, tuple(f for f in faults if f in L.FAULTS), blocks=blocks or None)
    circ = r["circuit"]
    # a generator fault has no layout: the layout is clean, so its extraction would not
    # stand for the faulted circuit (as stage.whole_cell_view)
    gen_faults = [f for f in faults if f in known_faults()]
    target = PexTarget(circ.name, list(circ.ports), benches=PEX_BENCHES, rmin=R_MIN,
                       conditions=PEX_CONDITIONS) if not gen_faults else None
    v = View(dir=r["dir"], cell=r["name"], gds=r["gds"], circuit=r["lvs_circuit"], area_um2=r["area_um2"],
             pex=target, bench_faults=tuple(gen_faults), layout=r)
    v.blocks = r["blocks"]      # the block layouts built for it (tests reuse them)
    return v
