"""results.json: one row per measurement, and the checker that judges it.

The checker never trusts a stored 'pass': it recomputes each verdict from the
value and the spec table, and fails on error rows and on spec rows that the
run planned but did not measure.
"""
from __future__ import annotations

import datetime
import hashlib
import json
import math
import os
import threading
import uuid
from pathlib import Path

from . import spec as specmod
from .runner import Measurement

LAYOUT_BENCH = "layout"          # the sign-off stage's bench name (oxladder/signoff/stage.py)


def _worst(row: specmod.SpecRow, values: list) -> float:
    """The sample furthest outside (or least inside) the limit."""
    return min(values, key=lambda v: row.margin(v))


def rows_from_measurements(ms: list[Measurement], spec_rows=None) -> list[dict]:
    spec_rows = spec_rows if spec_rows is not None else specmod.load()
    index = {}
    for r in spec_rows:
        index.setdefault((r.block, r.bench, r.measure), []).append(r)
    out = []
    for m in ms:
        matches = index.get((m.block, m.bench, m.name), [None])
        for r in matches:
            row = {
                "block": m.block, "bench": m.bench, "measure": m.name,
                "spec_id": r.id if r else None,
                "parameter": r.parameter if r else m.name,
                "corner": m.condition.name, "stage": m.stage,
                "unit": r.unit if r else "",
                "limit": r.limit_text() if r else None,
                "specified": r.specified_text() if r else None,
                "value": None, "pass": None, "error": m.error,
            }
            if not m.error:
                if m.condition.is_mc:
                    stat = r.stat if r else "worst"
                    v, info = specmod.mc_stat(m.values, stat)
                    if v is None:
                        v = _worst(r, m.values) if r else info["max"]
                    row.update(value=v, mc=info, samples=m.values)
                else:
                    row["value"] = m.values[0] if len(m.values) == 1 else m.values
            if r is not None:
                row["pass"] = bool(not m.error and isinstance(row["value"], (int, float))
                                   and r.passes(row["value"]))
            out.append(row)
    return out


def _row_key(r: dict):
    return (r["block"], r["stage"], r["bench"], r["corner"])


def write(path: Path, rows: list[dict], planned: list[dict], meta: dict):
    """Write atomically so a failed run never leaves half a file.  Rows and plans are kept in
    one order (block, stage, bench, condition; a run's own order within), whichever stage of
    the flow finished first, so the same inputs give the same file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = sorted(rows, key=_row_key)
    planned = sorted(planned, key=lambda p: (p["block"], p["stage"], p["bench"]))
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps({"meta": meta, "planned": planned, "rows": rows}, indent=1, sort_keys=True))
    os.replace(tmp, path)


def netlist_digest(netlists: dict) -> dict:
    """{file name: sha256 of its text} of one bench's netlists."""
    return {k: hashlib.sha256(v.encode()).hexdigest() for k, v in sorted(netlists.items())}


class RunRecord:
    """One run's results, gathered from the flow's stages (their own threads) and written as
    one file: the rows of this run alone, its id, its inputs, and the hash of every netlist
    it simulated.  A results file never holds rows of two runs."""

    def __init__(self, inputs: dict | None = None, faults=(), run_id: str | None = None):
        now = datetime.datetime.now(datetime.timezone.utc)
        self.run_id = run_id or f"{now:%Y%m%dT%H%M%SZ}-{uuid.uuid4().hex[:8]}"
        self.meta = {"run_id": self.run_id, "started": now.isoformat(timespec="seconds"),
                     "inputs": inputs or {}, "faults": sorted(faults), "netlists": {}}
        self.rows: list = []
        self.planned: list = []
        self.lock = threading.Lock()

    def add(self, rows: list[dict], planned: list[dict], meta: dict | None = None, jobs=()):
        """Rows, their plan and the (Bench, Condition) jobs simulated (for the netlist hashes)."""
        with self.lock:
            for r in rows:
                r["run"] = self.run_id
            self.rows += rows
            self.planned += planned
            self.meta.update(meta or {})
            for bench, _ in jobs:
                key = f"{bench.block}/{bench.stage}/{bench.name}" + (f"+{bench.variant}" if bench.variant else "")
                self.meta["netlists"][key] = netlist_digest(bench.netlists)

    def write(self, path: Path):
        with self.lock:
            meta = dict(self.meta, finished=datetime.datetime.now(datetime.timezone.utc)
                        .isoformat(timespec="seconds"))
            write(path, list(self.rows), list(self.planned), meta)


class MixedRunsError(ValueError):
    """A results file whose rows come from more than one run (or from no named run)."""


def one_run(data: dict) -> str:
    """The run id of a results file whose every row belongs to that run; raises otherwise."""
    rid = data.get("meta", {}).get("run_id")
    if not rid:
        raise MixedRunsError("the results file names no run (written by an older oxladder): run it again")
    other = sorted({r.get("run") for r in data.get("rows", []) if r.get("run") != rid}, key=str)
    if other:
        raise MixedRunsError(f"the results file mixes runs: run {rid} and rows of {', '.join(map(str, other))}")
    return rid


# --------------------------------------------------------------------------
def check(data: dict, spec_rows=None, blocks=None, stages=None, benches=None) -> tuple[list[dict], bool]:
    """Judge every row; return (table lines, all passed).  ``blocks``, ``stages`` and ``benches``
    narrow the judgement to those (a planted fault's test judges the bench it ran)."""
    spec_rows = spec_rows if spec_rows is not None else specmod.load()
    if benches is not None:
        spec_rows = [r for r in spec_rows if r.bench in benches]
        data = dict(data, rows=[r for r in data.get("rows", []) if r.get("bench") in benches])
    by_id = {r.id: r for r in spec_rows}
    lines, ok = [], True
    seen = set()
    for row in data.get("rows", []):
        sid = row.get("spec_id")
        if sid is None:
            continue
        if blocks and row["block"] not in blocks:
            continue
        if stages and row["stage"] not in stages:
            continue
        r = by_id.get(sid)
        if r is None:
            lines.append(dict(row=sid, corner=row["corner"], stage=row["stage"], measured="-",
                              limit="-", specified="-", margin="-", verdict="ERROR: not in spec table"))
            ok = False
            continue
        seen.add((sid, row["corner"], row["stage"]))
        v = row.get("value")
        if row.get("error"):
            verdict, good = f"ERROR: {row['error']}", False
        elif not isinstance(v, (int, float)) or not math.isfinite(v):
            verdict, good = "ERROR: no value", False
        else:
            good = r.passes(v)
            verdict = "PASS" if good else "FAIL"
        ok &= good
        lines.append(dict(row=sid, corner=row["corner"], stage=row["stage"],
                          measured=(f"{v:.4g}" if isinstance(v, (int, float)) else "-") + f" {r.unit}",
                          limit=r.limit_text(), specified=r.specified_text(),
                          margin=f"{r.margin(v):+.3g}" if isinstance(v, (int, float)) and math.isfinite(v) else "-",
                          verdict=verdict))
    # rows planned but never measured, and rows of blocks never run
    planned = data.get("planned", [])
    for r in spec_rows:
        if blocks and r.block not in blocks:
            continue
        # layout rows live at stage "layout", every other row at "sch" (and "pex"):
        # a check narrowed to other stages does not ask for them
        own = {"layout"} if r.bench == LAYOUT_BENCH else {"sch", "pex"}
        if stages and not own & set(stages):
            continue
        plans = [p for p in planned if p["block"] == r.block and p["bench"] == r.bench
                 and (not stages or p["stage"] in stages)]
        if not plans:
            # the block's benches never offered this row's bench: stage of the row's own kind
            # (sch for a simulated row), no condition
            lines.append(dict(row=r.id, corner="-", stage=("layout" if r.bench == LAYOUT_BENCH else "sch"), measured="-", limit=r.limit_text(),
                              specified=r.specified_text(), margin="-", verdict="MISSING: bench not run"))
            ok = False
            continue
        for p in plans:
            for c in p["conditions"]:
                if (r.id, c, p["stage"]) not in seen:
                    why = p.get("not_run", {}).get(c) if isinstance(p.get("not_run"), dict) else None
                    lines.append(dict(row=r.id, corner=c, stage=p["stage"], measured="-",
                                      limit=r.limit_text(), specified=r.specified_text(), margin="-",
                                      verdict=f"MISSING: {why}" if why else "MISSING: no measurement"))
                    ok = False
    return lines, ok


def format_table(lines: list[dict]) -> str:
    cols = ["row", "corner", "stage", "measured", "limit", "specified", "margin", "verdict"]
    heads = {"row": "row", "corner": "corner", "stage": "stage", "measured": "measured",
             "limit": "limit", "specified": "specified", "margin": "margin", "verdict": "status"}
    w = {c: max([len(heads[c])] + [len(str(l[c])) for l in lines]) for c in cols}
    out = ["  ".join(heads[c].ljust(w[c]) for c in cols), "  ".join("-" * w[c] for c in cols)]
    for l in lines:
        out.append("  ".join(str(l[c]).ljust(w[c]) for c in cols))
    return "\n".join(out)
