"""The shared flow: collect each block's benches, simulate, judge, record.

It knows no block's internals: a block is a package under oxladder.blocks
that offers ``benches(inputs) -> [(Bench, [Condition, ...]), ...]``.
"""
from __future__ import annotations

import importlib
import json
import threading
import time
from pathlib import Path

from . import results as res
from .config import Inputs
from .runner import run_all

# Blocks in build order; a block is listed once its package exists.
BLOCKS = ["opamp", "bandgap", "bias", "dac", "top"]


def _has_module(name: str) -> bool:
    """True if the module imports; False only if that very module is absent (an
    import error inside it still raises)."""
    try:
        importlib.import_module(name)
        return True
    except ModuleNotFoundError as e:
        if e.name != name:
            raise
        return False


def available_blocks() -> list[str]:
    return [b for b in BLOCKS if _has_module(f"oxladder.blocks.{b}")]


def collect(inputs: Inputs, blocks: list[str], faults: tuple = (), benches: tuple | None = None) -> list:
    """[(Bench, Condition)] of the blocks' benches (only those named in ``benches``, if given)."""
    jobs = []
    for b in blocks:
        mod = importlib.import_module(f"oxladder.blocks.{b}")
        for bench, conds in mod.benches(inputs, faults=faults):
            if benches is not None and bench.name not in benches:
                continue
            bench.variant = "+".join(sorted(faults))     # its own run folders (runner.run_bench)
            for c in inputs.block_conditions(b, conds):
                jobs.append((bench, c))
    return jobs


def _plan(jobs) -> list[dict]:
    planned = {}
    for bench, c in jobs:
        planned.setdefault((bench.block, bench.name, bench.stage), []).append(c.name)
    return [{"block": b, "bench": n, "stage": s, "conditions": cs} for (b, n, s), cs in planned.items()]


def simulate(inputs: Inputs, build: Path, blocks: list[str], results_path: Path | None = None,
             faults: tuple = (), workers: int | None = None, benches: tuple | None = None,
             record: res.RunRecord | None = None) -> list[dict]:
    """Run the blocks' benches (only those named in ``benches``, if given: a planted fault's
    test runs the benches its fault touches).  Their rows go into ``record`` (the run's, when
    ``run`` calls it), or, called alone, into a results file of their own at ``results_path``."""
    jobs = collect(inputs, blocks, faults, benches)
    t0 = time.monotonic()
    ms = run_all(jobs, build / "sim", workers, threads=None if workers else len(jobs))
    rows = res.rows_from_measurements(ms)
    own = record is None
    record = record or res.RunRecord(inputs.as_dict(), faults)
    record.add(rows, _plan(jobs), {"sim_seconds": round(time.monotonic() - t0, 1)}, jobs)
    if own and results_path is not None:
        record.write(results_path)
    return rows


RUN_STAMP = "run_id"        # build/<run_id>: which run the build folder's sim/ and layout/ hold


def run(inputs: Inputs, build: Path, blocks: list[str], results_path: Path, faults: tuple = (),
        signoff_stage: bool = True) -> res.RunRecord:
    """One run: schematic benches and (unless ``signoff_stage`` is False) the sign-off stage side
    by side, written as one results file holding this run's rows alone.  The build folder's
    simulations and layouts of an earlier run are removed first, so nothing of another run is
    read back (the datasheet's plots come from the same folder)."""
    import shutil
    from concurrent.futures import ThreadPoolExecutor
    build = Path(build)
    for sub in ("sim", "layout"):
        shutil.rmtree(build / sub, ignore_errors=True)
    record = res.RunRecord(inputs.as_dict(), faults)
    record.meta.update(blocks=list(blocks), signoff=bool(signoff_stage))
    build.mkdir(parents=True, exist_ok=True)
    (build / RUN_STAMP).write_text(record.run_id + "\n")
    # the runner's slots keep one tool process per core, layout tools first, then the longest runs
    with ThreadPoolExecutor(max_workers=2) as ex:
        stages = [ex.submit(simulate, inputs, build, blocks, None, faults, record=record)]
        if signoff_stage:
            stages.append(ex.submit(signoff, inputs, build, blocks, None, faults, record=record))
        for f in stages:
            f.result()
    record.write(results_path)
    return record


def signoff_blocks(blocks: list[str]) -> list[str]:
    """The blocks (of ``blocks``) that offer a layout sign-off view."""
    return [b for b in blocks if _has_module(f"oxladder.blocks.{b}.signoff")]


def signoff(inputs: Inputs, build: Path, blocks: list[str], results_path: Path | None = None,
            faults: tuple = (), workers: int | None = None, pex: bool = True,
            pex_benches: tuple | None = None, record: res.RunRecord | None = None) -> list[dict]:
    """Lay out each block, judge DRC/LVS/rings/shields/area (stage ``layout``), extract
    it and re-run its benches on the extracted netlist (stage ``pex``) at this run's
    corners.  A layout that cannot be built gives error rows, never a silent pass.
    ``pex_benches`` narrows the re-simulated benches (tests use it); the inputs' plan
    narrows them per block (Inputs.pex_plan).

    A block whose sign-off module names others in ``USES`` (the top: its blocks as
    sub-cells) is laid out once they are (their checks and extraction go on beside it) and
    given their views, so no layout is built twice.
    Each view is kept as ``layout/<block>/view.pickle`` for the tests of the same run."""
    import pickle
    from concurrent.futures import ThreadPoolExecutor

    from .conditions import Condition
    from .runner import Measurement
    from .signoff import render, stage
    from . import spec as specmod

    blocks = signoff_blocks(blocks)
    spec_rows = specmod.load()
    t0 = time.monotonic()
    mods = {b: importlib.import_module(f"oxladder.blocks.{b}.signoff") for b in blocks}
    built: dict = {}

    laid_out = {b: threading.Event() for b in blocks}

    def one(b):
        mod = mods[b]
        benches_b, conds_b = inputs.pex_plan(b)
        try:
            for u in getattr(mod, "USES", ()):
                if u in laid_out:
                    laid_out[u].wait()
            uses = {u: built[u] for u in getattr(mod, "USES", ()) if built.get(u) is not None}
            try:
                view = mod.view(build / "layout" / b, inputs, faults, **({"built": uses} if uses else {}))
                built[b] = view
            finally:
                laid_out[b].set()       # the blocks that use this one go on (its checks follow)
            ms = stage.judge(view, b)
            try:  # the datasheet's picture of the layout; a picture is not a figure, so no row
                render.png(view.gds, view.dir / f"{b}_layout.png")
            except Exception as e:  # noqa: BLE001
                print(f"[signoff] {b}: no layout picture: {str(e)[:200]}", flush=True)
            try:
                (view.dir / "view.pickle").write_bytes(pickle.dumps(view))
            except Exception as e:  # noqa: BLE001 -- the view is for tests; a row never depends on it
                print(f"[signoff] {b}: view not kept: {str(e)[:200]}", flush=True)
            want = pex and view.pex and benches_b != ()
            extracted = stage.extract(view) if want else None
            return ms, view, extracted
        except Exception as e:  # noqa: BLE001 -- any tool failure is an error row
            msg = f"layout sign-off failed: {type(e).__name__}: {str(e).splitlines()[0] if str(e) else ''}"
            print(f"[signoff] {b}: {msg}", flush=True)
            names = [r.measure for r in spec_rows if r.block == b and r.bench == stage.LAYOUT_BENCH]
            return [Measurement(b, stage.LAYOUT_BENCH, n, Condition(), stage.LAYOUT_STAGE, [], msg)
                    for n in names], None, None

    def pex_jobs_of(b, view, extracted):
        jobs = []
        benches_b, conds_b = inputs.pex_plan(b)
        mod = importlib.import_module(f"oxladder.blocks.{b}")
        for bench, conds in stage.pex_jobs(mod.benches(inputs, faults=view.bench_faults), view.pex, extracted):
            if pex_benches is not None and bench.name not in pex_benches:
                continue
            if benches_b is not None and bench.name not in benches_b:
                continue
            bench.variant = "+".join(sorted(faults))     # a fault's extraction: its own folders
            for c in conds:
                if conds_b is None or c.name in conds_b:
                    jobs.append((bench, c))
        return jobs

    def pex_not_run(b, view, jobs_b) -> list[dict]:
        """Plan entries (stage pex) of what this run should have re-run on the block's extraction
        but did not, each condition with its reason: every bench of the block at its conditions,
        narrowed only by the inputs' plan.  The checker reports them MISSING, so a bench the
        extraction cannot run is never silent.  Fault runs judge their own rows only."""
        benches_b, conds_b = inputs.pex_plan(b)
        if faults or not pex or benches_b == () or pex_benches is not None:
            return []
        target = view.pex if view is not None else None
        ran = {(bench.name, c.name) for bench, c in jobs_b}
        mod = importlib.import_module(f"oxladder.blocks.{b}")
        out = []
        for bench, conds in mod.benches(inputs):
            if benches_b is not None and bench.name not in benches_b:
                continue
            miss = {}
            for c in inputs.block_conditions(b, conds):
                if (conds_b is not None and c.name not in conds_b) or (bench.name, c.name) in ran:
                    continue
                if view is None:
                    why = "layout sign-off failed: nothing to extract"
                elif target is None:
                    why = "the block is not extracted in this form"
                elif c.is_mc:
                    why = "Monte Carlo is not re-run on the extraction"
                elif target.benches is not None and bench.name not in target.benches:
                    why = f"bench {bench.name} is not re-run on the extraction (blocks/{b}/signoff.py)"
                elif not any(stage.defines(x, target.subckt) for x in bench.netlists.values()):
                    why = f"bench {bench.name} does not hold the extracted cell {target.subckt}"
                else:
                    why = f"the extraction is re-run at {', '.join(target.conditions or ('typical',))} only"
                miss[c.name] = why
            if miss:
                out.append({"block": b, "bench": bench.name, "stage": "pex",
                            "conditions": list(miss), "not_run": miss})
        return out

    # a block's extracted re-runs start as soon as its extraction is written (the other
    # layouts go on); tool processes share the runner's slots, layout tools first
    pex_pool = ThreadPoolExecutor(max_workers=8)
    pex_futs = {}

    not_run: list = []

    def one_then_pex(b):
        o = one(b)
        jobs_b = pex_jobs_of(b, o[1], o[2]) if o[2] is not None else []
        if jobs_b:
            pex_futs[b] = (jobs_b, pex_pool.submit(
                run_all, jobs_b, build / "sim", workers, None if workers else len(jobs_b)))
        not_run.extend(pex_not_run(b, o[1], jobs_b))
        return o

    # every block in its own thread; one that USES others waits until they are laid out
    # (not checked or extracted: those go on beside it)
    outs = {}
    try:
        with ThreadPoolExecutor(max_workers=max(1, len(blocks))) as ex:
            for b, o in zip(blocks, ex.map(one_then_pex, blocks)):
                outs[b] = o
        jobs, pex_ms = [], []
        for b in blocks:
            if b in pex_futs:
                jobs_b, f = pex_futs[b]
                jobs += jobs_b
                pex_ms += f.result()
    finally:
        pex_pool.shutdown(wait=True)
    outs = [outs[b] for b in blocks]
    ms = [m for o in outs for m in o[0]] + pex_ms
    plan = [{"block": b, "bench": stage.LAYOUT_BENCH, "stage": stage.LAYOUT_STAGE,
             "conditions": [Condition().name]} for b in blocks]
    plan += _plan(jobs)
    # a bench that ran at some conditions and not at others: one plan entry per bench
    for nr in not_run:
        same = [p for p in plan if (p["block"], p["bench"], p["stage"]) == (nr["block"], nr["bench"], "pex")]
        if same:
            same[0]["conditions"] += nr["conditions"]
            same[0]["not_run"] = nr["not_run"]
        else:
            plan.append(nr)
    rows = res.rows_from_measurements(ms)
    own = record is None
    record = record or res.RunRecord(inputs.as_dict(), faults)
    record.add(rows, plan, {"signoff_seconds": round(time.monotonic() - t0, 1)}, jobs)
    if own and results_path is not None:
        record.write(results_path)
    return rows


def load_results(path: Path) -> dict:
    return json.loads(Path(path).read_text())
