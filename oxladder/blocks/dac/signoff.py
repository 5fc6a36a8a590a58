"""DAC ladder sign-off view for the shared sign-off stage (oxladder/signoff/stage.py).

The layout is the differential ladder with its bit switches and drivers (layout.py);
the op-amp buffer is signed off as its own block.  The extraction stands in for the
ladder sub-circuit inside every DAC bench netlist, so the benches re-run the extracted
ladder behind the schematic buffer.  The ring check holds the res_high_po units; the
shield check covers the ladder outputs.  Generator faults (switch_4x) have no layout:
with one planted the ladder is not extracted.
"""
from __future__ import annotations

from oxladder.signoff.stage import PexTarget, View

from . import generator, layout as L

GRID_UM = 0.005
RES_GROUP = "66/13"          # res_high_po marker layer: the devices the ring must hold
PEX_BENCHES = ("codesweep", "step", "noise")
# The extracted ladder's code sweep (a dc sweep) is solved with ngspice's default sparse
# solver, not KLU (stage.KLU); its transient step stays on KLU.  Measured on this layout's R+C
# extraction (9.2 k R, 6.9 k C), one thread, 2026-12-16:
#   codesweep tt_27C_1v8     sparse 206 s, no gmin stepping; KLU 676 s, dynamic gmin stepping
#                            at 249 of 256 codes; the same INL / DNL to six digits (0.226997 /
#                            0.119828 LSB)
#   codesweep ss_125C_1v62   sparse 191 s (INL 0.230, DNL 0.164 LSB); KLU had not finished
#                            after 20 min (the datasheet run's ERROR rows)
#   codesweep ff_m40C_1v98   KLU 658 s (gmin stepping at every code; INL 0.224, DNL 0.099 LSB);
#                            sparse had not finished after 23 min
#   step tt_27C_1v8          KLU 168 s (FS settling 131.2 ns); sparse had not finished after 10 min
# A solver that converges at every condition is still to be found for the code sweep.
PEX_SPARSE = ("codesweep",)

def view(outdir, inputs, faults=()) -> View:
    r = L.layout(outdir, inputs, tuple(f for f in faults if f in L.FAULTS))
    gen_only = [f for f in faults if f in generator.FAULTS and f not in L.FAULTS]
    target = None if gen_only else PexTarget(r["name"], list(r["ports"]), PEX_BENCHES, sparse=PEX_SPARSE)
    return View(dir=r["dir"], cell=r["name"], gds=r["gds"], circuit=r["circuit"], area_um2=r["area_um2"],
                rings=[{"region_um": [c * GRID_UM for c in r["ring"]], "group": RES_GROUP}],
                shields=[{"nets": ["outp", "outn"], "net": "vss"}], pex=target,
                bench_faults=tuple(f for f in faults if f in generator.FAULTS), layout=r)
