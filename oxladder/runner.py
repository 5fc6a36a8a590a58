"""Fill an ngspice control deck, run it in batch, parse what it measured.

A bench is a ``.spice`` control deck kept beside its block, with named
parameters written ``${NAME}``.  The runner always supplies:

  LIB     the .lib line of the kit library at the condition's section
  TEMP    temperature in C            VDD   supply in V
  DUT     .include line(s) of the netlists the bench needs
  SEEDS   Monte Carlo samples (0 outside MC)   COND  condition name

and the bench adds its own.  A deck reports each figure on its own line as
``RESULT <name> <value>`` (``echo RESULT gain $&gain``); a Monte Carlo deck
prints one such line per sample.  Anything wrong (ngspice error, failed
convergence, a placeholder left unfilled, a value that is not a number, an
expected figure missing) becomes an error on the measurement, which the
checker fails: never a pass, never a silent skip.

Runs end on counts, not on the clock: every deck starts with ngspice's iteration
and stepping limits written out (COUNT_LIMITS; a deck's own ``.option`` line after
it wins), and every transient in the benches has its step fixed by tstep/tmax, so a
run that cannot converge ends with "no convergence", "source stepping failed" or
"timestep too small".  The only clock is a hang guard per tool (oxladder/guards.py),
far above the measured time; a run that hits it is a tool fault, named with its
command, never a figure.
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import guards, pdk
from .conditions import Condition


# ngspice 45's own defaults (read back with `option`), written into every deck so the limits a
# run ends on are in the deck and not in a setup file: Newton iterations for an operating point
# (itl1), per DC sweep point (itl2) and per transient time point (itl4); gminsteps=1 and
# srcsteps=1 select ngspice's adaptive gmin and source stepping, each bounded by itl1
# iterations per step and a smallest step it gives up at.  (gminsteps=10 srcsteps=10, fixed
# steps, lost the op-amp's operating point at every corner: measured, not used.)
COUNT_LIMITS = ".options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1"


def kit_lib() -> Path:
    return pdk.spice_lib()


def kit_spinit() -> Path:
    return pdk.spinit()


def kit_section(section: str) -> str:
    """One section of the kit's combined library, as the kit writes it, with each
    ``.include`` made absolute (the kit's own files, in the kit's order).

    Why: ``.lib sky130.lib.spice tt`` makes ngspice read the includes of every section of
    that file (22 sections, 42 k lines of models_fet.spice each): 5.3 CPU-s a run, where the
    one section alone loads in 0.3 s and gives the same device currents to every printed digit
    (nfet_01v8 5/0.5 at Vgs 0.8 V: 4.469147e-05 A both ways, tests/test_runner.py)."""
    lib = kit_lib()
    lines, inside = [], False
    for line in lib.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", section]:
            inside = True
        if inside:
            if words[:1] == [".include"]:
                inc = words[1].strip("'\"")
                line = f".include {(lib.parent / inc).resolve()}"
            lines.append(line)
            if words[:2] == [".endl", section]:
                return "\n".join(lines) + "\n"
    raise DeckError(f"the kit library {lib} has no section '{section}'")


def lib_line(section: str, work: Path | None = None) -> str:
    """The ``.lib`` line for one section of the kit library (kit_section), written as
    ``kit_<section>.lib`` into the run folder ``work``, or without one into a shared folder
    (OXLADDER_KITLIB_DIR, default build/kitlib; written whole and renamed into place)."""
    text = f"* section {section} of {kit_lib()}, includes made absolute\n" + kit_section(section)
    if work is not None:
        f = Path(work) / f"kit_{section}.lib"
        f.write_text(text)
    else:
        d = Path(os.environ.get("OXLADDER_KITLIB_DIR", Path(__file__).resolve().parents[1] / "build" / "kitlib"))
        d.mkdir(parents=True, exist_ok=True)
        f = d / f"{section}.lib"
        if not f.exists() or f.read_text() != text:
            tmp = d / f".{section}.{os.getpid()}.{threading.get_ident()}.tmp"
            tmp.write_text(text)
            os.replace(tmp, f)
    return f".lib {f.resolve()} {section}"


class ToolFault(RuntimeError):
    """A tool run hit its hang guard (or could not start): never a figure."""


def _runlog(entry: dict):
    """One line per tool run to $OXLADDER_RUNLOG (make test's timing summary)."""
    path = os.environ.get("OXLADDER_RUNLOG")
    if not path:
        return
    line = json.dumps(entry, sort_keys=True) + "\n"
    fd = os.open(path, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
    try:
        os.write(fd, line.encode())
    finally:
        os.close(fd)


class Slots:
    """At most ``n`` tool processes of this Python process at once, whichever threads start
    them (the flow runs schematic benches, layouts and extracted re-runs side by side); a free
    slot goes to the waiting run of the highest priority (the longest expected first)."""

    def __init__(self):
        self.cond = threading.Condition()
        self.busy = 0
        self.waiting: list = []         # heap of (-priority, seq)
        self.seq = 0

    @property
    def n(self) -> int:
        return default_workers()

    def acquire(self, priority: float = 0.0):
        import heapq
        with self.cond:
            self.seq += 1
            me = (-priority, self.seq)
            heapq.heappush(self.waiting, me)
            while self.busy >= self.n or self.waiting[0] != me:
                self.cond.wait()
            heapq.heappop(self.waiting)
            self.busy += 1
            self.cond.notify_all()

    def release(self):
        with self.cond:
            self.busy -= 1
            self.cond.notify_all()


SLOTS = Slots()


@dataclass
class ToolRun:
    returncode: int
    stdout: str
    stderr: str
    cpu_s: float
    wall_s: float


def run_tool(cmd: list, cwd: Path, guard: float, tag: dict | None = None, env: dict | None = None,
             priority: float = 0.0) -> ToolRun:
    """Run one tool (ngspice, magic, netgen, klayout) to the end, one thread each
    (OMP_NUM_THREADS=1 set in its environment, whatever the caller's), with its output in
    files and its own CPU time (user + system, from wait4).  ``guard`` is the hang guard in
    seconds: hitting it kills the run and raises ToolFault naming the command.  The run waits
    for one of the process's SLOTS (``priority``: higher first)."""
    SLOTS.acquire(priority)
    try:
        return _run_tool(cmd, cwd, guard, tag, env)
    finally:
        SLOTS.release()


def _run_tool(cmd, cwd, guard, tag, env) -> ToolRun:
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    e = dict(os.environ if env is None else env)
    e["OMP_NUM_THREADS"] = "1"
    out_f = cwd / f".{Path(cmd[0]).name}.{os.getpid()}.{threading.get_ident()}.out"
    err_f = out_f.with_suffix(".err")
    t0 = time.monotonic()
    with open(out_f, "w") as fo, open(err_f, "w") as fe:
        try:
            p = subprocess.Popen(cmd, cwd=cwd, stdin=subprocess.DEVNULL, stdout=fo, stderr=fe, env=e,
                                 start_new_session=True)
        except FileNotFoundError:
            raise ToolFault(f"{cmd[0]} not found")
        hit = threading.Event()

        def kill():
            hit.set()
            try:
                os.killpg(p.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
        timer = threading.Timer(guard, kill)
        timer.daemon = True
        timer.start()
        try:
            _, status, ru = os.wait4(p.pid, 0)
        finally:
            timer.cancel()
        p.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - t0
    cpu = ru.ru_utime + ru.ru_stime
    out, err = out_f.read_text(errors="replace"), err_f.read_text(errors="replace")
    out_f.unlink(missing_ok=True)
    err_f.unlink(missing_ok=True)
    _runlog(dict(tag or {}, tool=Path(cmd[0]).name, cpu_s=round(cpu, 2), wall_s=round(wall, 2),
                 dir=str(cwd), guard_hit=hit.is_set()))
    if hit.is_set():
        raise ToolFault(f"tool fault: hang guard of {guard:.0f} s hit by `{' '.join(map(str, cmd))}` in {cwd}")
    return ToolRun(p.returncode, out, err, cpu, wall)


# ngspice 45 sets its own OpenMP thread count (2 unless told) and ignores OMP_NUM_THREADS:
# with the environment variable alone each run kept a second libgomp thread spinning at about
# half a core (seen with ps and gdb, 2026-12-16).  `set num_threads=1` in .spiceinit holds it.
SPICEINIT_EXTRA = "* one thread per ngspice run: the runner runs one deck per core\nset num_threads=1\n"


def spiceinit_text() -> str:
    return kit_spinit().read_text().rstrip("\n") + "\n" + SPICEINIT_EXTRA


def run_ngspice(deck: str, work: Path, tag: dict | None = None, guard: float | None = None,
                priority: float = 0.0) -> ToolRun:
    """ngspice in batch on ``work/deck``: the kit's spinit beside it as .spiceinit, plus one
    thread (SPICEINIT_EXTRA)."""
    (Path(work) / ".spiceinit").write_text(spiceinit_text())
    return run_tool(["ngspice", "-b", deck], work, guard or guards.NGSPICE_S, tag, priority=priority)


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
    stage: str = "sch"
    variant: str = ""               # planted faults ("a+b"): the run folder is <cond>+<variant>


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
    seconds: float = 0.0            # the ngspice run's own wall time (not its wait for a slot)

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


def _pid_alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
        return True
    except ProcessLookupError:
        return False
    except PermissionError:
        return True


_claim_lock = threading.Lock()
_claimed: set = set()


def claim_dir(base: Path) -> Path:
    """The run folder ``base`` (or ``base.2``, ``base.3``... when a live run holds it) for
    this run alone: two runs of one bench at one condition (a clean run and a fault run,
    two test workers) never share or delete each other's folder.  A folder is held by a
    lock file naming its process; a lock left by a process that is gone is taken over."""
    base = Path(base)
    base.parent.mkdir(parents=True, exist_ok=True)
    me = os.getpid()
    for n in range(1, 1000):
        d = base if n == 1 else base.with_name(f"{base.name}.{n}")
        lock = d.with_name(d.name + ".lock")
        with _claim_lock:
            if str(d) in _claimed:
                continue
            try:
                fd = os.open(lock, os.O_CREAT | os.O_EXCL | os.O_WRONLY, 0o644)
            except FileExistsError:
                try:
                    owner = int(lock.read_text().split()[0])
                except (OSError, ValueError, IndexError):
                    continue
                if owner == me or _pid_alive(owner):
                    continue
                lock.unlink(missing_ok=True)          # stale: its process is gone
                try:
                    fd = os.open(lock, os.O_CREAT | os.O_EXCL | os.O_WRONLY, 0o644)
                except FileExistsError:
                    continue
            os.write(fd, f"{me}\n".encode())
            os.close(fd)
            _claimed.add(str(d))
        if d.exists():
            shutil.rmtree(d)
        d.mkdir()
        return d
    raise ToolFault(f"no free run folder next to {base}")


def release_dir(d: Path):
    with _claim_lock:
        _claimed.discard(str(d))
    Path(d).with_name(Path(d).name + ".lock").unlink(missing_ok=True)


def with_count_limits(deck: str) -> str:
    """COUNT_LIMITS right after the title line (a deck's own .option lines come later and win)."""
    title, _, rest = deck.partition("\n")
    return f"{title}\n{COUNT_LIMITS}\n{rest}"


def run_bench(bench: Bench, cond: Condition, build_root: Path) -> list[Measurement]:
    folder = cond.name + (f"+{bench.variant}" if bench.variant else "")
    work = claim_dir(Path(build_root) / bench.block / bench.stage / bench.name / folder)
    try:
        return _run_bench_in(bench, cond, work)
    finally:
        release_dir(work)


def _run_bench_in(bench: Bench, cond: Condition, work: Path) -> list[Measurement]:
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
        includes = []
        for fname, text in bench.netlists.items():
            (work / fname).write_text(text)
            includes.append(f".include {fname}")
        subs = {
            "LIB": lib_line(cond.lib_section, work),
            "TEMP": f"{cond.temp:g}",
            "VDD": f"{cond.vdd:g}",
            "DUT": "\n".join(includes),
            "SEEDS": str(cond.seeds),
            "COND": cond.name,
            "WORK": str(work),
        }
        subs.update({k: (f"{v:g}" if isinstance(v, float) else str(v)) for k, v in bench.params.items()})
        deck = with_count_limits(fill_deck(Path(bench.deck).read_text(), subs))
        (work / "deck.spice").write_text(deck)
    except (OSError, DeckError) as e:
        return rows({}, f"deck: {e}")

    tag = dict(block=bench.block, bench=bench.name, stage=bench.stage, cond=cond.name)
    try:
        p = run_ngspice("deck.spice", work, tag, priority=guards.expected_cost(bench, cond))
    except ToolFault as e:
        return rows({}, str(e))
    log = p.stdout + "\n" + p.stderr
    (work / "ngspice.log").write_text(log)
    err = scan_log(log)
    if not err and p.returncode != 0:
        err = f"ngspice exit code {p.returncode}"
    out = rows(parse_results(p.stdout), err)
    for m in out:
        m.seconds = p.wall_s
    return out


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
        dt = ms[0].seconds if ms and ms[0].seconds else dt
        with self.lock:
            self.done += 1
            bad = sum(1 for m in ms if m.error)
            state = "ok" if not bad else f"{bad} error(s): {ms[0].error if ms[0].error else ''}"
            print(f"[{self.done}/{self.total}] {bench.block}/{bench.name} ({bench.stage}) @ {cond.name}"
                  f" {dt:.1f}s, {self.total - self.done} left  {state}", file=self.stream, flush=True)


def default_workers() -> int:
    """Parallel runs this process may start: OXLADDER_JOBS if set, else its share of the
    cores it may use (os.sched_getaffinity) among the pytest-xdist workers, so that test
    workers times runner workers never exceed the cores."""
    env = int(os.environ.get("OXLADDER_JOBS", 0) or 0)
    if env > 0:
        return env
    peers = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", 1) or 1)
    return max(1, usable_cores() // max(1, peers))


def run_all(jobs: list, build_root: Path, workers: int | None = None,
            threads: int | None = None) -> list[Measurement]:
    """jobs: [(Bench, Condition)].  Runs them in parallel over the cores, the longest
    expected first (guards.expected_cost); results come back in job order so two runs
    give the same file.  ``workers`` caps the runs at once (never above the process's
    slots, default_workers()); ``threads`` > workers lets every job wait for a slot at once,
    so the slots pick the longest across all of the flow's stages."""
    workers = min(workers, default_workers()) if workers else default_workers()
    workers = max(workers, threads or 0)
    prog = Progress(len(jobs))

    def one(job):
        b, c = job
        t0 = time.monotonic()
        ms = run_bench(b, c, build_root)
        prog.report(b, c, ms, time.monotonic() - t0)
        return ms

    order = sorted(range(len(jobs)), key=lambda i: -guards.expected_cost(*jobs[i]))
    results: list = [None] * len(jobs)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        futs = {i: ex.submit(one, jobs[i]) for i in order}
        for i, f in futs.items():
            results[i] = f.result()
    return [m for ms in results for m in ms]
