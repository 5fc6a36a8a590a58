"""Op-amp sign-off view for the shared sign-off stage (oxladder/signoff/stage.py).

The layout is the whole op-amp (layout.py).  The extraction stands in for the
schematic sub-circuit in every bench except:
  op      its OPCHECK lines address schematic instance names, which the flattened
          extraction renames (power and output common mode are in dc, which runs),
  cmloop  it runs the cm_probe variant (the CM loop broken at a port the layout
          does not have),
  mc      mismatch sampling is a schematic figure.
Generator faults (miller_r_short, input_w_double) have no layout: with one planted
the block is laid out clean and not extracted, so no extracted row claims the fault.
"""
from __future__ import annotations

from oxladder.signoff.stage import PexTarget, View

from . import generator, layout as L

GRID_UM = 0.005
PEX_BENCHES = ("dc", "loopgain", "swing", "noise", "cmrr", "psrr", "slew", "offset")


def view(outdir, inputs, faults=()) -> View:
    r = L.layout(outdir, inputs, tuple(f for f in faults if f in L.FAULTS))
    gen_faults = [f for f in faults if f in generator.FAULTS]
    target = None if gen_faults else PexTarget(generator.subckt_name(()), list(generator.PORTS), PEX_BENCHES)
    return View(dir=r["dir"], cell=r["name"], gds=r["gds"], circuit=r["circuit"], area_um2=r["area_um2"],
                rings=[{"region_um": [c * GRID_UM for c in r["ring"]]}], pex=target,
                bench_faults=tuple(gen_faults), layout=r)
