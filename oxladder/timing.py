"""Where the time of a run went: `make test` prints this at its end.

Every tool run (ngspice, Magic, netgen, KLayout) appends one JSON line to the file named
by OXLADDER_RUNLOG (runner.run_tool): its block, bench, stage and condition, its own CPU
seconds (user + system of that process, from wait4) and its wall seconds.
"""
from __future__ import annotations

import json
import time
from pathlib import Path


def load(path: Path) -> list[dict]:
    out = []
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if line:
            out.append(json.loads(line))
    return out


def summary(runs: list[dict], wall_s: float | None = None, slowest: int = 10) -> str:
    lines = []
    if wall_s is not None:
        lines.append(f"wall time: {wall_s / 60:.1f} min ({wall_s:.0f} s)")
    cpu_all = sum(r["cpu_s"] for r in runs)
    lines.append(f"tool runs: {len(runs)}, {cpu_all / 60:.1f} CPU-minutes in all")
    groups: dict = {}
    for r in runs:
        if r.get("tool") in ("magic", "klayout", "netgen"):
            key = ("layout tools", r.get("tool", "?"))
        elif r.get("tool") != "ngspice":
            key = ("other tools", r.get("tool", "?"))
        else:
            key = (r.get("block", "?"), r.get("stage", "?"))
        g = groups.setdefault(key, [0, 0.0])
        g[0] += 1
        g[1] += r["cpu_s"]
    lines.append("ngspice CPU-seconds per block and stage (and the layout tools'):")
    lines.append(f"  {'block':14s} {'stage':10s} {'runs':>5s} {'CPU-s':>9s}")
    for (b, s), (n, cpu) in sorted(groups.items(), key=lambda kv: -kv[1][1]):
        lines.append(f"  {b:14s} {s:10s} {n:5d} {cpu:9.1f}")
    lines.append(f"slowest {slowest} runs (wall):")
    for r in sorted(runs, key=lambda r: -r["wall_s"])[:slowest]:
        what = f"{r.get('block', '?')}/{r.get('bench', '?')} ({r.get('stage', '?')}) @ {r.get('cond', '?')}"
        lines.append(f"  {r['wall_s']:8.1f} s wall {r['cpu_s']:8.1f} CPU-s  {r.get('tool', '?'):8s} {what}")
    hung = [r for r in runs if r.get("guard_hit")]
    if hung:
        lines.append(f"TOOL FAULTS: {len(hung)} run(s) hit their hang guard:")
        lines += [f"  {r.get('tool')} in {r.get('dir')}" for r in hung]
    return "\n".join(lines)


def main(a) -> int:
    p = Path(a.log)
    runs = load(p) if p.exists() else []
    wall = time.time() - a.since if a.since else None
    print(summary(runs, wall))
    return 0
