"""results.json: one row per measurement, and the checker that judges it.

The checker never trusts a stored 'pass': it recomputes each verdict from the
value and the spec table, and fails on error rows and on spec rows that the
run planned but did not measure.
"""
from __future__ import annotations

import json
import math
import os
import threading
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
                "brief": r.brief_text() if r else None,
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


_MERGE_LOCK = threading.Lock()


def merge(path: Path, rows: list[dict], planned: list[dict], meta: dict):
    """Add this run's rows to an existing results file, replacing rows of the
    same (block, bench, corner, stage).  The flow's stages merge from their own threads."""
    with _MERGE_LOCK:
        _merge(path, rows, planned, meta)


def _merge(path: Path, rows: list[dict], planned: list[dict], meta: dict):
    path = Path(path)
    old = json.loads(path.read_text()) if path.exists() else {"rows": [], "planned": [], "meta": {}}
    keys = {(p["block"], p["bench"], c, p["stage"]) for p in planned for c in p["conditions"]}
    kept = [r for r in old["rows"] if (r["block"], r["bench"], r["corner"], r["stage"]) not in keys]
    pk = {(p["block"], p["bench"], p["stage"]) for p in planned}
    kept_plan = [p for p in old["planned"] if (p["block"], p["bench"], p["stage"]) not in pk]
    m = dict(old.get("meta", {}))
    m.update(meta)
    write(path, kept + rows, kept_plan + planned, m)


# --------------------------------------------------------------------------
def check(data: dict, spec_rows=None, blocks=None, stages=None) -> tuple[list[dict], bool]:
    """Judge every row; return (table lines, all passed)."""
    spec_rows = spec_rows if spec_rows is not None else specmod.load()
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
                              limit="-", brief="-", margin="-", verdict="ERROR: not in spec table"))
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
                          limit=r.limit_text(), brief=r.brief_text(),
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
            lines.append(dict(row=r.id, corner="-", stage="-", measured="-", limit=r.limit_text(),
                              brief=r.brief_text(), margin="-", verdict="MISSING: bench not run"))
            ok = False
            continue
        for p in plans:
            for c in p["conditions"]:
                if (r.id, c, p["stage"]) not in seen:
                    lines.append(dict(row=r.id, corner=c, stage=p["stage"], measured="-",
                                      limit=r.limit_text(), brief=r.brief_text(), margin="-",
                                      verdict="MISSING: no measurement"))
                    ok = False
    return lines, ok


def format_table(lines: list[dict]) -> str:
    cols = ["row", "corner", "stage", "measured", "limit", "brief", "margin", "verdict"]
    heads = {"row": "row", "corner": "corner", "stage": "stage", "measured": "measured",
             "limit": "limit", "brief": "brief figure", "margin": "margin", "verdict": "status"}
    w = {c: max([len(heads[c])] + [len(str(l[c])) for l in lines]) for c in cols}
    out = ["  ".join(heads[c].ljust(w[c]) for c in cols), "  ".join("-" * w[c] for c in cols)]
    for l in lines:
        out.append("  ".join(str(l[c]).ljust(w[c]) for c in cols))
    return "\n".join(out)
