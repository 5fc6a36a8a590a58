"""The shared flow: collect each block's benches, simulate, judge, record.

It knows no block's internals: a block is a package under oxladder.blocks
that offers ``benches(inputs) -> [(Bench, [Condition, ...]), ...]``.
"""
from __future__ import annotations

import importlib
import json
import time
from pathlib import Path

from . import results as res
from .config import Inputs
from .runner import run_all

# Blocks in build order; a block is listed once its package exists.
BLOCKS = ["opamp", "bandgap", "bias", "dac"]


def available_blocks() -> list[str]:
    out = []
    for b in BLOCKS:
        try:
            importlib.import_module(f"oxladder.blocks.{b}")
            out.append(b)
        except ModuleNotFoundError as e:
            if e.name != f"oxladder.blocks.{b}":
                raise
    return out


def collect(inputs: Inputs, blocks: list[str], faults: tuple = ()) -> list:
    jobs = []
    for b in blocks:
        mod = importlib.import_module(f"oxladder.blocks.{b}")
        for bench, conds in mod.benches(inputs, faults=faults):
            for c in conds:
                jobs.append((bench, c))
    return jobs


def simulate(inputs: Inputs, build: Path, blocks: list[str], results_path: Path,
             faults: tuple = (), workers: int | None = None) -> list[dict]:
    jobs = collect(inputs, blocks, faults)
    t0 = time.monotonic()
    ms = run_all(jobs, build / "sim", workers)
    rows = res.rows_from_measurements(ms)
    planned = {}
    for bench, c in jobs:
        planned.setdefault((bench.block, bench.name, bench.stage), []).append(c.name)
    plan = [{"block": b, "bench": n, "stage": s, "conditions": cs} for (b, n, s), cs in planned.items()]
    meta = {"inputs": inputs.as_dict(), "faults": list(faults),
            "sim_seconds": round(time.monotonic() - t0, 1)}
    res.merge(results_path, rows, plan, meta)
    return rows


def load_results(path: Path) -> dict:
    return json.loads(Path(path).read_text())
