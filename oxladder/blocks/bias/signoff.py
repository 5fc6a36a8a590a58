"""Bias sign-off view for the shared sign-off stage (oxladder/signoff/stage.py).

The layout is the whole bias cell (layout.py); it has no guard ring or shield of its own to
check.  The extraction stands in for the schematic sub-circuit in every bias bench whose
netlist defines it (Monte Carlo excepted).  Generator faults have no layout: with one
planted the cell is laid out clean and not extracted.
"""
from __future__ import annotations

from oxladder.signoff.stage import PexTarget, View

from . import generator, layout as L


def view(outdir, inputs, faults=()) -> View:
    r = L.layout(outdir, inputs, tuple(f for f in faults if f in L.FAULTS))
    circ = generator.generate(inputs)
    gen_faults = [f for f in faults if f in generator.FAULTS]
    target = None if gen_faults else PexTarget(circ.name, list(circ.ports))
    return View(dir=r["dir"], cell=r["name"], gds=r["gds"], circuit=r["circuit"], area_um2=r["area_um2"],
                pex=target)
