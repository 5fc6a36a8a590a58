"""The sign-off stage of the flow: lay out, DRC, LVS, layout checks, extract, re-simulate.

Shared code that knows no block's internals.  A block takes part by offering a
module ``oxladder.blocks.<block>.signoff`` with

    view(outdir, inputs, faults) -> View

which builds the block's layout (from its own Magic Tcl writer) and says what
to judge: the cell, the LVS circuit, the guard rings and shields to check, and
which sub-circuit of the bench netlists the extraction stands in for.

Every figure becomes a runner ``Measurement`` of bench ``layout`` at stage
``layout`` (DRC error counts, LVS error count, ring and shield verdicts, area),
so the spec table judges them like any other row.  The extracted netlist
replaces the schematic sub-circuit inside each bench's netlist text (the rest
of the bench netlist, e.g. the DAC's op-amp buffer, stays), and those benches
re-run at stage ``pex``.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..conditions import Condition
from ..runner import Measurement
from . import drc, lvs, pex, rings

LAYOUT_BENCH = "layout"
LAYOUT_STAGE = "layout"


@dataclass
class PexTarget:
    subckt: str                 # the schematic sub-circuit the extraction stands in for
    ports: list                 # its port order (every one a label in the layout)
    benches: tuple | None = None  # bench names to re-run (None: every bench whose netlist defines it)
    resistance: bool = True     # False: devices + wiring capacitance only (pex.extract_pex)
    typical_only: bool = False  # re-run at the typical condition only, whatever the form
    rmin: float = 0.0           # > 0: short every wiring resistor below rmin ohm before simulating
                                # (pex.reduce_rc; the top's R+C netlist: see blocks/top/signoff.py)
    conditions: tuple | None = None  # condition names to re-run (None: the run's; typical_only wins)
    sparse: tuple = ()          # benches solved with ngspice's default sparse solver instead of
                                # KLU (see KLU below; the block says why)


@dataclass
class View:
    dir: Path
    cell: str
    gds: Path
    circuit: object             # netlist.Circuit the LVS compares against
    area_um2: float
    rings: list = field(default_factory=list)     # [{"region_um": [x1,y1,x2,y2], "group": "66/13"?}]
    shields: list = field(default_factory=list)   # [{"nets": [...], "net": "vss"}]
    pex: PexTarget | None = None
    bench_faults: tuple = ()    # the planted faults the block's benches (generator) know
    floorplan_only: str = ""    # non-empty: a floorplan, not signed off (the reason); judge()
                                # then gives only the area, and only if both DRCs are clean
    layout: dict | None = None  # the layout writer's own result (other blocks' views reuse it)


def whole_cell_view(layout_mod, generator_mod, outdir, inputs, faults=()) -> View:
    """The view of a block laid out whole as its generator's one sub-circuit, with no
    ring or shield of its own: layout faults go to the layout writer; with a generator
    fault planted (it has no layout) the cell is laid out clean and not extracted."""
    r = layout_mod.layout(outdir, inputs, tuple(f for f in faults if f in layout_mod.FAULTS))
    circ = generator_mod.generate(inputs)
    gen_faults = [f for f in faults if f in generator_mod.FAULTS]
    target = None if gen_faults else PexTarget(circ.name, list(circ.ports))
    return View(dir=r["dir"], cell=r["name"], gds=r["gds"], circuit=r["circuit"], area_um2=r["area_um2"],
                pex=target, bench_faults=tuple(gen_faults), layout=r)


def substitute_subckt(netlist: str, subckt: str, replacement: str) -> str:
    """Remove the definition of ``subckt`` from ``netlist`` and append ``replacement``
    (which defines a sub-circuit of the same name and ports).  Raises if the netlist
    does not define it, so a renamed block cannot silently keep its schematic."""
    pat = re.compile(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)
    out, n = pat.subn("", netlist)
    if n != 1:
        raise ValueError(f"netlist defines sub-circuit {subckt} {n} times (expected once)")
    return out.rstrip("\n") + "\n\n" + replacement.rstrip("\n") + "\n"


def defines(netlist: str, subckt: str) -> bool:
    return re.search(rf"^\.subckt\s+{re.escape(subckt)}\s", netlist, re.M | re.I) is not None


def judge(view: View, block: str, log=print) -> list[Measurement]:
    """DRC (Magic full + KLayout deck), LVS, rings, shields, area -> measurements."""
    cond = Condition()
    out = []
    if view.floorplan_only:
        return _judge_floorplan(view, block, log)

    def m(name, value, error=""):
        out.append(Measurement(block, LAYOUT_BENCH, name, cond, LAYOUT_STAGE,
                               [] if error else [float(value)], error, str(view.dir)))

    steps = [("drc_magic_errors", lambda: drc.magic_drc(view.dir, view.cell)),
             ("drc_klayout_errors", lambda: drc.klayout_drc(view.gds, view.cell))]
    for name, fn in steps:
        log(f"[signoff] {block}: {name.split('_')[1]} DRC")
        r = fn()
        log(f"[signoff] {block}: {r.summary()}")
        m(name, r.errors, r.problem if getattr(r, "problem", "") else "")
    log(f"[signoff] {block}: LVS")
    v = lvs.lvs_cell(view.dir, view.cell, view.circuit)
    log(f"[signoff] {block}: {v.summary()}")
    m("lvs_errors", 0 if v.passed else max(1, len(v.reasons)))
    for i, ring in enumerate(view.rings):
        g = rings.check_ring(view.gds, view.cell, ring["region_um"], group=ring.get("group", ""))
        log(f"[signoff] {block}: {g.summary()}")
        m("ring_closed" if i == 0 else f"ring{i}_closed", 1 if g.passed else 0)
        # what the ring holds (gates, or devices of its group): no spec row, the tests read it
        m("ring_gates" if i == 0 else f"ring{i}_gates", g.detail.get("gates", 0))
    for i, s in enumerate(view.shields):
        g = rings.check_shield(view.gds, view.cell, s["nets"], shield_net=s.get("net", "vss"))
        log(f"[signoff] {block}: {g.summary()}")
        m("shield_ok" if i == 0 else f"shield{i}_ok", 1 if g.passed else 0)
    m("area_mm2", view.area_um2 * 1e-6)
    return out


def _judge_floorplan(view: View, block: str, log=print) -> list[Measurement]:
    """A floorplan that is not signed off (no LVS): its outline area is a figure only
    when both DRCs are clean; otherwise the area row is an error.  No DRC/LVS rows."""
    log(f"[signoff] {block}: floorplan only, not signed off: {view.floorplan_only}")
    errs = []
    for fn in (lambda: drc.magic_drc(view.dir, view.cell), lambda: drc.klayout_drc(view.gds, view.cell)):
        r = fn()
        log(f"[signoff] {block}: {r.summary()}")
        if not r.passed:
            errs.append(r.summary())
    err = "; ".join(errs)
    return [Measurement(block, LAYOUT_BENCH, "area_mm2", Condition(), LAYOUT_STAGE,
                        [] if err else [view.area_um2 * 1e-6], err, str(view.dir))]


def extract(view: View) -> str:
    """Flattened R+C extraction, wrapped as the schematic sub-circuit (reduced by
    pex.reduce_rc when the target asks for it)."""
    t = view.pex
    r = pex.extract_pex(view.dir, view.cell, t.ports, name=t.subckt, resistance=t.resistance)
    if not (t.resistance and t.rmin > 0):
        return r["text"]
    red = pex.reduce_rc(r["text"], t.rmin)
    print(f"[signoff] {view.cell}: R+C extraction {r['resistors']} R, {r['capacitors']} C; "
          f"resistors below {t.rmin:g} ohm shorted: {red['resistors']} R, {red['capacitors']} C",
          flush=True)
    return red["text"]


# The KLU solver: with thousands of parasitic resistors the default sparse solver needs
# gmin stepping at every operating point (the extracted ladder's code sweep at
# ff_m40C_1v98 ran 30 minutes without an answer); KLU gives the same figures at tt
# to 6 digits (0.0819677 / 0.162442 LSB).  ngspice 45 has no .noise under KLU, so a
# deck with a noise analysis keeps the default solver.
KLU = "* extracted netlist: solve with KLU\n.options klu\n"


def _uses_noise(deck: Path) -> bool:
    return re.search(r"^\s*\.?noise\s", Path(deck).read_text(), re.M | re.I) is not None


def pex_jobs(jobs: list, target: PexTarget, extracted: str, conditions=None) -> list:
    """The block's (Bench, [Condition]) jobs re-targeted at the extracted netlist:
    every bench (or the named ones) whose netlist text defines the sub-circuit.
    Monte Carlo conditions are dropped (extracted netlists carry no mismatch model
    beyond the devices', and the schematic MC already covers it)."""
    out = []
    for bench, conds in jobs:
        if target.benches is not None and bench.name not in target.benches:
            continue
        ext = extracted if (_uses_noise(bench.deck) or bench.name in target.sparse) else KLU + extracted
        files = {k: substitute_subckt(t, target.subckt, ext)
                 for k, t in bench.netlists.items() if defines(t, target.subckt)}
        if not files:
            continue
        cs = [c for c in (conditions if conditions is not None else conds) if not c.is_mc]
        if target.typical_only:
            cs = [c for c in cs if c.name == Condition().name]
        elif target.conditions is not None:
            cs = [c for c in cs if c.name in target.conditions]
        if cs:
            out.append((pex.as_pex(bench, files), cs))
    return out
