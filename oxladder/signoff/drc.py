"""Full DRC with Magic (drc(full)) and with the kit's KLayout deck sky130A_mr.drc.

Counting follows kit-notes: Magic's errors are counted from ``drc listall why``
(``drc count total`` prints 0 even with errors); KLayout runs with feol and
beol on (without them the deck checks nothing and still writes a clean-looking
report), and its count is read from the lyrdb items.  Density and fill rules
are not run on a block: they belong to a finished tile.
"""
from __future__ import annotations

import os
import re
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from .. import guards, pdk
from ..runner import ToolFault, run_tool
from .magic import run_magic


@dataclass
class DrcResult:
    tool: str
    cell: str
    errors: int
    rules: dict = field(default_factory=dict)     # rule text -> count
    report: str = ""
    seconds: float = 0.0
    problem: str = ""                           # the run itself failed: never a pass

    @property
    def passed(self) -> bool:
        return not self.problem and self.errors == 0

    def summary(self) -> str:
        if self.problem:
            return f"{self.tool} DRC {self.cell}: RUN FAILED: {self.problem}"
        top = ", ".join(f"{k} ({v})" for k, v in sorted(self.rules.items(), key=lambda kv: -kv[1])[:5])
        return f"{self.tool} DRC {self.cell}: {self.errors} error(s) {top} [{self.seconds:.1f} s]"


def magic_drc(mag_dir: Path, cell: str) -> DrcResult:
    """Load <mag_dir>/<cell>.mag and run Magic's full DRC over the hierarchy."""
    mag_dir = Path(mag_dir).resolve()
    t0 = time.monotonic()
    if not (mag_dir / f"{cell}.mag").exists():
        return DrcResult("magic", cell, -1, problem=f"{mag_dir / cell}.mag not found")
    tcl = f"""
addpath {mag_dir}
load {mag_dir}/{cell}.mag
select top cell
expand
drc euclidean on
drc style drc(full)
drc check
drc catchup
set why [drc listall why]
set n 0
foreach {{rule boxes}} $why {{
  set k [llength $boxes]
  incr n $k
  puts "DRCRULE $k $rule"
  foreach b [lrange $boxes 0 3] {{ puts "DRCBOX $b" }}
}}
puts "DRCTOTAL $n"
"""
    try:
        log = run_magic(tcl, mag_dir, f"drc_{cell}")
    except Exception as e:  # noqa: BLE001
        return DrcResult("magic", cell, -1, problem=str(e), seconds=time.monotonic() - t0)
    rules, total = {}, None
    for line in log.splitlines():
        m = re.match(r"DRCRULE (\d+) (.*)", line)
        if m:
            rules[m.group(2).strip()] = rules.get(m.group(2).strip(), 0) + int(m.group(1))
        m = re.match(r"DRCTOTAL (\d+)", line)
        if m:
            total = int(m.group(1))
    prob = "" if total is not None else "no DRC total printed"
    if re.search(r"couldn't be read|Failure to read entire subtree|is unavailable", log):
        prob = f"cell {cell} could not be read"
    return DrcResult("magic", cell, total if total is not None else -1, rules,
                     str(mag_dir / f"drc_{cell}.log"), time.monotonic() - t0, prob)


def klayout_deck() -> Path:
    return pdk.klayout_drc_deck()


def parse_lyrdb(path: Path) -> dict:
    """{category: count} from a KLayout report database."""
    root = ET.parse(path).getroot()
    out = {}
    items = root.find("items")
    for it in (items if items is not None else []):
        cat = (it.findtext("category") or "?").strip().strip("'")
        out[cat] = out.get(cat, 0) + 1
    return out


def klayout_drc(gds: Path, cell: str, threads: int | None = None, workdir: Path | None = None) -> DrcResult:
    gds = Path(gds).resolve()
    workdir = Path(workdir or gds.parent).resolve()
    report = workdir / f"{cell}_klayout.lyrdb"
    if report.exists():
        report.unlink()
    thr = threads or 1          # one thread per job: the callers run jobs side by side
    cmd = ["klayout", "-b", "-r", str(klayout_deck()), "-rd", f"input={gds}", "-rd", f"top_cell={cell}",
           "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
           "-rd", f"thr={thr}"]
    t0 = time.monotonic()
    try:
        p = run_tool(cmd, workdir, guards.KLAYOUT_S, dict(block="layout", bench=f"klayout_drc_{cell}",
                                                         stage="klayout", cond=workdir.name),
                     priority=guards.LAYOUT_PRIORITY)
    except ToolFault as e:
        return DrcResult("klayout", cell, -1, problem=str(e), seconds=time.monotonic() - t0)
    (workdir / f"{cell}_klayout.log").write_text(p.stdout + "\n" + p.stderr)
    dt = time.monotonic() - t0
    if not report.exists():
        return DrcResult("klayout", cell, -1, problem=f"no report written (exit {p.returncode})", seconds=dt)
    try:
        rules = parse_lyrdb(report)
    except ET.ParseError as e:
        return DrcResult("klayout", cell, -1, problem=f"unreadable report: {e}", seconds=dt)
    prob = "" if p.returncode == 0 else f"klayout exit code {p.returncode}"
    return DrcResult("klayout", cell, sum(rules.values()), rules, str(report), dt, prob)
