"""A bench that goes wrong becomes an error row that fails the check."""
from pathlib import Path

import pytest

from oxladder import results as res
from oxladder.conditions import Condition, mc_set
from oxladder.runner import Bench, fill_deck, DeckError, run_bench, scan_log

DECK = Path(__file__).parent / "cases" / "runner_faults.spice"
GOOD_DEV = "xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5"
ECHO = "echo RESULT id $&id"


def bench(fault_line=GOOD_DEV, echo=ECHO, measures=("id",)):
    return Bench("runnertest", "faults", DECK, {}, list(measures),
                 {"FAULT_LINE": fault_line, "ECHO_LINE": echo})


def test_good_run(tmp_path):
    ms = run_bench(bench(), Condition(), tmp_path)
    assert ms[0].error == "" and 1e-5 < ms[0].values[0] < 1e-3


@pytest.mark.parametrize("fault,echo,measures,what", [
    ("xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.05", ECHO, ("id",), "modelname"),  # outside bins
    (GOOD_DEV, "* no echo", ("id",), "missing"),                                         # no RESULT
    (GOOD_DEV, ECHO, ("id", "gm"), "missing"),                                            # one of two missing
    ("xm1 d g 0 0 no_such_model w=5 l=0.5", ECHO, ("id",), ""),                           # unknown model
    (GOOD_DEV, "echo RESULT id nan", ("id",), "finite"),                                  # not a number
    (GOOD_DEV + "\n.ic v(no_such_node)=0", ECHO, ("id",), "non-existent"),            # .ic on nothing
])
def test_failures_become_error_rows(tmp_path, fault, echo, measures, what):
    ms = run_bench(bench(fault, echo, measures), Condition(), tmp_path)
    bad = [m for m in ms if m.error]
    assert bad, "the planted failure was not seen"
    assert what.lower() in " ".join(m.error for m in bad).lower()
    rows = res.rows_from_measurements(ms, spec_rows=[])
    assert all(r["value"] is None or r["error"] == "" for r in rows)


def test_unfilled_placeholder():
    with pytest.raises(DeckError, match="NOPE"):
        fill_deck("a ${NOPE} b", {})
    assert fill_deck("echo $&x ${A}", {"A": 1}) == "echo $&x 1"


def test_mc_sample_count_enforced(tmp_path):
    # An MC condition expecting 3 samples gets 1: error, not a short pass.
    ms = run_bench(bench(), mc_set(3), tmp_path)
    assert "1 of 3" in ms[0].error


def test_scan_log_patterns():
    assert scan_log("doAnalyses: TRAN:  Timestep too small") != ""
    assert scan_log("RESULT x 1\nNote: fine") == ""


# ---------------------------------------------------------------------------
# The kit library, one thread, counts not clocks, one folder per run.
NFET_OP = """* one nfet at one bias
${LIB}
.temp 27
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5
vd d 0 0.9
vg g 0 0.8
.control
op
let id = @m.xm1.msky130_fd_pr__nfet_01v8[id]
echo RESULT id $&id
.endc
.end
"""


def test_kit_section_is_the_kit_library(tmp_path):
    """The one-section library the runner loads (runner.kit_section) is the kit's own section,
    include for include, and gives the same device current as `.lib sky130.lib.spice tt`
    (kit-notes' nfet 5/0.5 at Vgs 0.8 V) to every printed digit."""
    from oxladder import guards, runner
    text = runner.kit_section("tt")
    kit = runner.kit_lib().read_text().splitlines()
    a, b = kit.index(".lib tt"), kit.index(".endl tt")
    incs = [l.split()[1] for l in kit[a:b] if l.startswith(".include")]
    got = [l.split()[1] for l in text.splitlines() if l.startswith(".include")]
    assert got == [str((runner.kit_lib().parent / i).resolve()) for i in incs] and len(got) >= 10
    with pytest.raises(DeckError):
        runner.kit_section("nokit")
    deck = tmp_path / "op.spice"
    deck.write_text(NFET_OP)
    b = Bench("runnertest", "nfet_op", deck, {}, ["id"])
    ms = run_bench(b, Condition(), tmp_path / "section")
    assert not ms[0].error, ms[0].error
    # the same deck on the whole library file
    d = tmp_path / "whole"
    d.mkdir()
    (d / "deck.spice").write_text(NFET_OP.replace("${LIB}", f".lib {runner.kit_lib()} tt"))
    p = runner.run_ngspice("deck.spice", d, dict(block="runnertest", bench="whole_library", stage="sch", cond="tt"))
    whole = res_float(p.stdout, "id")
    assert f"{ms[0].values[0]:.6e}" == f"{whole:.6e}", (ms[0].values[0], whole)
    assert abs(whole - 4.469147e-05) < 1e-10


def res_float(stdout, name):
    from oxladder.runner import parse_results
    return parse_results(stdout)[name][0]


def test_one_thread_per_ngspice_run(tmp_path, monkeypatch):
    """ngspice gets `set num_threads=1` (it ignores OMP_NUM_THREADS and starts 2 OpenMP threads
    unless told), and every tool run gets OMP_NUM_THREADS=1 whatever the caller exported."""
    from oxladder import guards, runner
    ms = run_bench(bench(), Condition(), tmp_path)
    init = (Path(ms[0].workdir) / ".spiceinit").read_text()
    assert "set num_threads=1" in init and "set ngbehavior=hsa" in init
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    out = runner.run_tool(["sh", "-c", "echo threads=$OMP_NUM_THREADS"], tmp_path, guards.VERSION_S).stdout
    assert out.strip() == "threads=1"


def test_non_converging_deck_ends_on_counts(tmp_path):
    """A deck with no DC solution ends on ngspice's iteration and stepping counts (gmin and
    source stepping, then the transient operating point's smallest step), as an error row,
    long before any hang guard."""
    from oxladder import guards
    b = Bench("runnertest", "no_convergence", Path(__file__).parent / "cases" / "no_convergence.spice",
              {}, ["vn"])
    ms = run_bench(b, Condition(), tmp_path)
    err = ms[0].error
    assert err and "hang guard" not in err, err
    assert any(w in err.lower() for w in ("source stepping failed", "timestep too small", "no convergence")), err
    log = (Path(ms[0].workdir) / "ngspice.log").read_text()
    assert "gmin stepping failed" in log and "source stepping failed" in log
    deck = (Path(ms[0].workdir) / "deck.spice").read_text().splitlines()
    assert deck[1].startswith(".options itl1=") and "srcsteps=" in deck[1]
    rows = res.rows_from_measurements(ms, spec_rows=[])
    assert rows[0]["value"] is None and rows[0]["error"]
    assert guards.NGSPICE_S >= 60


def test_hang_guard_is_a_tool_fault(tmp_path, monkeypatch):
    """A run that hits its hang guard is killed and raised as a tool fault naming the command
    (kept out of make test's run log: it is planted)."""
    from oxladder.runner import ToolFault, run_tool
    monkeypatch.delenv("OXLADDER_RUNLOG", raising=False)
    with pytest.raises(ToolFault, match=r"hang guard of 1 s hit by `sleep 30`"):
        run_tool(["sleep", "30"], tmp_path, 1.0)


def test_concurrent_runs_keep_their_own_folders(tmp_path, monkeypatch):
    """Two runs of one bench at one condition at the same time (two test workers, two threads)
    get two folders; neither deletes the other's.  A fault run has a folder of its own name."""
    import threading
    from concurrent.futures import ThreadPoolExecutor
    from oxladder import guards, runner
    from oxladder.runner import claim_dir, release_dir
    both_claimed = threading.Barrier(2)
    real = runner.run_ngspice

    def after_both_claimed(*a, **k):          # each run holds its folder before either simulates
        both_claimed.wait()
        return real(*a, **k)
    monkeypatch.setattr(runner, "run_ngspice", after_both_claimed)
    b = bench()
    with ThreadPoolExecutor(max_workers=2) as ex:
        a, c = ex.map(lambda _: run_bench(b, Condition(), tmp_path), range(2))
    monkeypatch.setattr(runner, "run_ngspice", real)
    dirs = {a[0].workdir, c[0].workdir}
    assert len(dirs) == 2 and all(Path(d).is_dir() and (Path(d) / "ngspice.log").exists() for d in dirs)
    assert not a[0].error and not c[0].error and a[0].values == c[0].values
    # a folder held by another live process is not taken; one left by a dead process is
    base = tmp_path / "held" / "tt_27C_1v8"
    base.parent.mkdir()
    import subprocess
    other = subprocess.Popen(["sleep", "30"])
    try:
        base.with_name(base.name + ".lock").write_text(f"{other.pid}\n")
        d = claim_dir(base)
        assert d.name == "tt_27C_1v8.2"
        release_dir(d)
    finally:
        other.kill()
        other.wait()
    d = claim_dir(base)                       # the holder is gone: its folder is free again
    assert d == base
    release_dir(d)
    # a fault run (Bench.variant, set by flow.collect) never lands in the clean run's folder
    bf = bench()
    bf.variant = "some_fault"
    f = run_bench(bf, Condition(), tmp_path)
    assert Path(f[0].workdir).name == "tt_27C_1v8+some_fault" and Path(a[0].workdir).is_dir()


def test_no_clock_limit_but_the_named_hang_guards():
    """The only wall-clock limits in the tool are guards.py's named hang guards: no subprocess
    timeout, no bench timeout; every tool run goes through runner.run_tool with a guard."""
    import re
    root = Path(__file__).resolve().parents[1] / "oxladder"
    hits = []
    for f in root.rglob("*.py"):
        text = f.read_text()
        for m in re.finditer(r"timeout|subprocess\.(run|Popen|call|check_output)", text):
            if f.name == "runner.py" and m.group(0) == "subprocess.Popen":
                continue                      # run_tool itself
            hits.append(f"{f.relative_to(root)}: {m.group(0)}")
    assert hits == [], hits
    calls = [(f.name, l) for f in root.rglob("*.py") for l in f.read_text().splitlines()
             if "run_tool(" in l and "def " not in l]
    assert calls
    from oxladder import guards
    for name in ("NGSPICE_S", "MAGIC_S", "KLAYOUT_S", "NETGEN_S", "VERSION_S"):
        assert 0 < getattr(guards, name) <= guards.BUDGET_S, name


def test_workers_share_the_cores(monkeypatch):
    """pytest workers times runner workers never exceed the cores the process may use."""
    import os
    from oxladder import guards, runner
    monkeypatch.delenv("OXLADDER_JOBS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.setenv("PYTEST_XDIST_WORKER_COUNT", "2")
    assert runner.default_workers() == 4
    monkeypatch.setenv("PYTEST_XDIST_WORKER_COUNT", "8")
    assert runner.default_workers() == 1
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setenv("PYTEST_XDIST_WORKER_COUNT", "1")
    assert runner.default_workers() == 2
    monkeypatch.setenv("OXLADDER_JOBS", "3")
    assert runner.default_workers() == 3


def test_slots_cap_tool_processes(tmp_path, monkeypatch):
    """However many threads start tools (the flow runs schematic benches, layouts and extracted
    re-runs side by side), at most default_workers() tool processes run at once, and a free
    slot goes to the highest priority waiting."""
    import threading
    import time
    from concurrent.futures import ThreadPoolExecutor
    from oxladder import guards, runner
    monkeypatch.setenv("OXLADDER_JOBS", "2")
    monkeypatch.delenv("OXLADDER_RUNLOG", raising=False)
    running, most, lock = [0], [0], threading.Lock()
    real = runner._run_tool

    def counted(*a, **k):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        try:
            return real(*a, **k)
        finally:
            with lock:
                running[0] -= 1
    monkeypatch.setattr(runner, "_run_tool", counted)
    with ThreadPoolExecutor(max_workers=6) as ex:
        list(ex.map(lambda k: runner.run_tool(["sleep", "0.3"], tmp_path / str(k), guards.VERSION_S, priority=k), range(6)))
    assert 1 <= most[0] <= 2 and runner.SLOTS.busy == 0
    order = []
    runner.SLOTS.acquire(0)
    runner.SLOTS.acquire(0)                   # both slots taken: the next three must wait

    def waiter(p):
        runner.SLOTS.acquire(p)
        order.append(p)
        runner.SLOTS.release()
    ts = [threading.Thread(target=waiter, args=(p,)) for p in (1, 5, 3)]
    for t in ts:
        t.start()
    time.sleep(0.3)
    runner.SLOTS.release()
    runner.SLOTS.release()
    for t in ts:
        t.join()
    assert order == [5, 3, 1], order


def test_klayout_drc_one_thread(tmp_path, monkeypatch):
    """The kit's KLayout deck runs with one thread per job (the callers run jobs side by side)."""
    from oxladder.signoff import drc
    seen = {}

    def fake(cmd, cwd, guard, tag=None, env=None, priority=0.0):
        seen["cmd"] = cmd
        raise drc.ToolFault("planted")
    monkeypatch.setattr(drc, "run_tool", fake)
    r = drc.klayout_drc(tmp_path / "x.gds", "x")
    assert "thr=1" in seen["cmd"] and "feol=1" in seen["cmd"] and "beol=1" in seen["cmd"]
    assert not r.passed and "planted" in r.problem
