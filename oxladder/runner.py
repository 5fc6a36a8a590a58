"""Fill an ngspice control deck, run it in batch, parse what it measured.

A bench is a ``.spice`` control deck kept beside its block, with named
parameters written ``${NAME}``.  The runner always supplies:

  LIB     the .lib line of the combined kit library at the condition's section
  TEMP    temperature in C            VDD   supply in V
  DUT     .include line(s) of the netlists the bench needs
  SEEDS   Monte Carlo samples (0 outside MC)   COND  condition name

and the bench adds its own.  A deck reports each figure on its own line as
``RESULT <name> <value>`` (``echo RESULT gain $&gain``); a Monte Carlo deck
prints one such line per sample.  Anything wrong (ngspice error, failed
convergence, a placeholder left unfilled, a value that is not a number, an
expected figure missing) becomes an error on the measurement, which the
checker fails: never a pass, never a silent skip.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .conditions import Condition

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")


def kit_lib() -> Path:
    return PDK_ROOT / PDK / "libs.tech" / "combined" / "sky130.lib.spice"


def kit_spinit() -> Path:
    return PDK_ROOT / PDK / "libs.tech" / "ngspice" / "spinit"


# Lines that mean the run did not do what the deck asked.
FATAL_PATTERNS = [
    re.compile(p, re.I) for p in (
        r"^\s*error\b", r"\berror:", r"could not find a valid modelname",
        r"timestep too small", r"no convergence", r"singular matrix",
        # "gmin stepping failed" alone is not fatal: ngspice then tries source
        # stepping; only when that fails too is the operating point lost.
        r"source stepping failed", r"simulation\(s\) aborted", r"fatal",
        r"unknown subckt", r"unable to find definition", r"measure .* failed",
        # an .ic or .nodeset on a node the netlist lacks is dropped with a warning: the
        # deck then tests another state than it says (e.g. an extraction without the label)
        r"on non-existent node",
    )
]
RESULT_RE = re.compile(r"^RESULT\s+(\S+)\s+(\S+)\s*$")


@dataclass
class Bench:
    block: str
    name: str
    deck: Path                      # template .spice
    netlists: dict                  # file name -> SPICE text the deck includes
    measures: list                  # names the deck must report
    params: dict = field(default_factory=dict)
    # generous: on a loaded 2-core machine a DAC code sweep takes several minutes
    timeout: float = 1800.0
    # include lines: default is every netlist in `netlists`
    stage: str = "sch"


@dataclass
class Measurement:
    block: str
    bench: str
    name: str
    condition: Condition
    stage: str
    values: list                    # one per sample (MC) or a single value
    error: str = ""
    workdir: str = ""

    @property
    def value(self):
        return self.values[0] if len(self.values) == 1 else None


class DeckError(RuntimeError):
    pass


PLACEHOLDER_RE = re.compile(r"\$\{([A-Za-z_][A-Za-z0-9_]*)\}")


def fill_deck(template: str, subs: dict) -> str:
    """Replace ${NAME} only; ngspice's own $var and $&vec pass through."""
    def one(m):
        if m.group(1) not in subs:
            raise DeckError(f"deck placeholder ${{{m.group(1)}}} has no value")
        return str(subs[m.group(1)])
    return PLACEHOLDER_RE.sub(one, template)


def scan_log(text: str) -> str:
    """First line that means failure, with the two after it (ngspice often
    names the cause on the next line)."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.startswith("RESULT"):
            continue
        if any(p.search(line) for p in FATAL_PATTERNS):
            return " | ".join(l.strip()[:90] for l in lines[i:i + 3] if l.strip())
    return ""


def parse_results(text: str) -> dict:
    out: dict = {}
    for line in text.splitlines():
        m = RESULT_RE.match(line.strip())
        if m:
            name, val = m.group(1), m.group(2)
            try:
                v = float(val)
            except ValueError:
                v = float("nan")
            out.setdefault(name, []).append(v)
    return out


def run_bench(bench: Bench, cond: Condition, build_root: Path) -> list[Measurement]:
    work = Path(build_root) / bench.block / bench.stage / bench.name / cond.name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    def rows(values_by_name: dict, err: str):
        out = []
        for n in bench.measures:
            vals = values_by_name.get(n, [])
            e = err
            if not e and not vals:
                e = f"measurement '{n}' missing from ngspice output"
            if not e and any(not math.isfinite(v) for v in vals):
                e = f"measurement '{n}' is not a finite number"
            if not e and cond.is_mc and len(vals) != cond.seeds:
                e = f"measurement '{n}': {len(vals)} of {cond.seeds} Monte Carlo samples"
            out.append(Measurement(bench.block, bench.name, n, cond, bench.stage,
                                   vals if not e else [], e, str(work)))
        return out

    try:
        shutil.copy(kit_spinit(), work / ".spiceinit")
        includes = []
        for fname, text in bench.netlists.items():
            (work / fname).write_text(text)
            includes.append(f".include {fname}")
        subs = {
            "LIB": f".lib {kit_lib()} {cond.lib_section}",
            "TEMP": f"{cond.temp:g}",
            "VDD": f"{cond.vdd:g}",
            "DUT": "\n".join(includes),
            "SEEDS": str(cond.seeds),
            "COND": cond.name,
            "WORK": str(work),
        }
        subs.update({k: (f"{v:g}" if isinstance(v, float) else str(v)) for k, v in bench.params.items()})
        deck = fill_deck(Path(bench.deck).read_text(), subs)
        (work / "deck.spice").write_text(deck)
    except (OSError, DeckError) as e:
        return rows({}, f"deck: {e}")

    try:
        # one OpenMP thread per ngspice: the runner already runs one deck per core, and
        # oversubscribed OpenMP spin-waits made long DC sweeps ~30x slower
        env = dict(os.environ)
        env.setdefault("OMP_NUM_THREADS", "1")
        p = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=work, capture_output=True,
                           text=True, timeout=bench.timeout, env=env)
    except subprocess.TimeoutExpired:
        return rows({}, f"ngspice timed out after {bench.timeout:.0f} s")
    except FileNotFoundError:
        return rows({}, "ngspice not found")
    log = p.stdout + "\n" + p.stderr
    (work / "ngspice.log").write_text(log)
    err = scan_log(log)
    if not err and p.returncode != 0:
        err = f"ngspice exit code {p.returncode}"
    return rows(parse_results(p.stdout), err)


def usable_cores() -> int:
    """Cores this process may run on (taskset/cgroup affinity), not the machine's count."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return os.cpu_count() or 2


class Progress:
    """One line per finished job: which bench, which corner, how many left."""

    def __init__(self, total: int, stream=sys.stderr):
        self.total, self.done, self.stream = total, 0, stream
        self.lock = threading.Lock()
        self.t0 = time.monotonic()

    def report(self, bench: Bench, cond: Condition, ms: list, dt: float):
        with self.lock:
            self.done += 1
            bad = sum(1 for m in ms if m.error)
            state = "ok" if not bad else f"{bad} error(s): {ms[0].error if ms[0].error else ''}"
            print(f"[{self.done}/{self.total}] {bench.block}/{bench.name} ({bench.stage}) @ {cond.name}"
                  f" {dt:.1f}s, {self.total - self.done} left  {state}", file=self.stream, flush=True)


def run_all(jobs: list, build_root: Path, workers: int | None = None) -> list[Measurement]:
    """jobs: [(Bench, Condition)].  Runs them in parallel over the cores;
    results come back in job order so two runs give the same file."""
    workers = workers or int(os.environ.get("OXLADDER_JOBS", 0)) or usable_cores()
    prog = Progress(len(jobs))

    def one(job):
        b, c = job
        t0 = time.monotonic()
        ms = run_bench(b, c, build_root)
        prog.report(b, c, ms, time.monotonic() - t0)
        return ms

    with ThreadPoolExecutor(max_workers=workers) as ex:
        results = list(ex.map(one, jobs))
    return [m for ms in results for m in ms]
