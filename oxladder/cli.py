"""oxladder command line.

  oxladder run    [--config F] [--resolution N] [--swing V] [--load PF] [--corners a,b] [--form short|full]
                  [--blocks b,..] [--fault f] [--no-signoff]
  oxladder check  [--results build/results.json] [--blocks opamp,...]
  oxladder hand   print the hand analysis and device table
  oxladder tables build the gm/ID tables from ngspice sweeps
  oxladder netlist BLOCK   print a block's netlist
  oxladder unmet  [--results F]   the unmet list (held against a run's results with --results)
  oxladder release [--tag T]      tag a release; refused while the unmet list holds a row not out of reach

Bad input and missing tools end with one line on stderr and a non-zero exit
(2 input, 3 tool) before anything under build/ is written.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .config import InputError, make_inputs
from .tools import ToolError, need

BUILD = Path("build")


def _inputs_args(p):
    p.add_argument("--config", help="YAML file with resolution, swing_vpp, load_pf, corners, form")
    p.add_argument("--resolution", type=int)
    p.add_argument("--swing", dest="swing_vpp", type=float, help="full-scale differential swing, Vpp")
    p.add_argument("--load", dest="load_pf", type=float, help="load per output, pF")
    p.add_argument("--corners", help="comma-separated process corners")
    p.add_argument("--form", choices=["short", "full"])
    p.add_argument("--mc-seeds", dest="mc_seeds", type=int)
    p.add_argument("--build", default=str(BUILD))


def _inputs(a):
    return make_inputs(a.config, resolution=a.resolution, swing_vpp=a.swing_vpp, load_pf=a.load_pf,
                       corners=a.corners, form=a.form, mc_seeds=a.mc_seeds)


def cmd_run(a) -> int:
    from . import flow, results, unmet
    inputs = _inputs(a)
    # the whole flow simulates, lays out and signs off: every tool is checked up front
    need("pdk", "ngspice", "magic", "netgen", "klayout")
    blocks = a.blocks.split(",") if a.blocks else flow.available_blocks()
    unknown = set(blocks) - set(flow.available_blocks())
    if unknown:
        raise InputError(f"unknown or unbuilt block(s): {', '.join(sorted(unknown))}")
    faults = tuple(f for f in (a.fault or "").split(",") if f)
    entries = _unmet_entries(a.unmet) if not faults else []
    build = Path(a.build)
    path = Path(a.results) if a.results else build / "results.json"
    flow.run(inputs, build, blocks, path, faults, signoff_stage=not a.no_signoff)
    data = flow.load_results(path)
    lines, ok = results.check(data, blocks=blocks)
    print(results.format_table(lines))
    print(f"\n{'ALL PASS' if ok else 'FAILURES'}: {sum(l['verdict'] == 'PASS' for l in lines)} of {len(lines)} rows pass")
    if faults:
        # a run with planted faults is judged row by row (its failures are the point), not by the list
        return 0 if ok else 1
    j = unmet.judge(data, entries, blocks=blocks)
    print("\n" + unmet.format_list(entries, j))
    return 0 if j.ok else 1


def _unmet_entries(path):
    from . import unmet
    try:
        return unmet.load(Path(path) if path else None)
    except unmet.UnmetError as e:
        raise InputError(str(e))


def cmd_unmet(a) -> int:
    """The unmet list as a table; with --results, held against that run (exit 1 on an unlisted
    failure or a stale entry)."""
    from . import unmet
    entries = _unmet_entries(a.unmet)
    if not a.results:
        print(unmet.format_list(entries))
        return 0
    data = _read_results(a.results)
    blocks = data.get("meta", {}).get("blocks") or None
    j = unmet.judge(data, entries, blocks=blocks)
    print(unmet.format_list(entries, j))
    return 0 if j.ok else 1


def cmd_release(a) -> int:
    """Tag a release: refused while the unmet list holds a row that is not out of reach (a row
    not met without its analysis and three recorded attempts, or a row not built), and unless a
    full-form run with sign-off passes every row but those out of reach."""
    from . import flow, results, spec as specmod, unmet
    entries = _unmet_entries(a.unmet)
    blocking = [e for e in entries if not e.out_of_reach]
    if blocking:
        c = unmet.counts(entries)
        print(f"oxladder: release refused: the unmet list holds {c['not_met'] - c['out_of_reach']} row(s) "
              f"not met and not shown out of reach, and {c['not_built']} row(s) not built "
              f"(oxladder unmet prints them)", file=sys.stderr)
        return 1
    p = Path(a.results)
    if not p.exists():
        print(f"oxladder: release refused: no results file at {p} (run `make` first)", file=sys.stderr)
        return 1
    data = flow.load_results(p)
    meta = data.get("meta", {})
    if meta.get("inputs", {}).get("form") != "full" or not meta.get("signoff") or meta.get("faults"):
        print(f"oxladder: release refused: {p} is not a full-form run with sign-off (run `make`)", file=sys.stderr)
        return 1
    lines, _ = results.check(data)
    bad = [l for l in lines if l["verdict"] != "PASS"
           and not any(e.covers(l["row"], l["stage"], l["corner"]) for e in entries)]
    if bad:
        print(f"oxladder: release refused: {len(bad)} row(s) of {p} do not pass and are not out of reach",
              file=sys.stderr)
        return 1
    by_id = {r.id: r for r in specmod.load()}
    for e in entries:
        print(f"out of reach: {e.row} {e.stage} @ {e.where}: best {e.best(by_id[e.row]):.4g} "
              f"{by_id[e.row].unit} (limit {e.limit}; {len(e.attempts)} attempts)")
    cmd = ["git", "tag", "-a", a.tag, "-m", f"oxladder {a.tag}: run {meta.get('run_id')}"]
    if a.dry_run:
        print("would run: " + " ".join(cmd))
        return 0
    from . import guards
    from .runner import run_tool
    r = run_tool(cmd, Path.cwd(), guards.VERSION_S, dict(block="release", bench="tag", stage="release", cond=a.tag))
    sys.stderr.write(r.stderr)
    print(f"tagged {a.tag}" if r.returncode == 0 else f"oxladder: git tag failed (exit {r.returncode})")
    return r.returncode


def _read_results(path) -> dict:
    """A results file, or one line on what is wrong with it (InputError)."""
    from . import flow
    p = Path(path)
    if not p.exists():
        raise InputError(f"no results file at {p}")
    try:
        return flow.load_results(p)
    except ValueError as e:
        raise InputError(f"results file {p} is not valid JSON: {e}")


def cmd_check(a) -> int:
    from . import results
    data = _read_results(a.results)
    blocks = a.blocks.split(",") if a.blocks else None
    stages = a.stages.split(",") if a.stages else None
    lines, ok = results.check(data, blocks=blocks, stages=stages)
    print(results.format_table(lines))
    nfail = sum(l["verdict"] != "PASS" for l in lines)
    print(f"\n{'ALL PASS' if ok else 'CHECK FAILED'}: {len(lines) - nfail} pass, {nfail} fail/error/missing")
    return 0 if ok else 1


def cmd_report(a) -> int:
    from . import report
    p = Path(a.results)
    if not p.exists():
        raise InputError(f"no results file at {p}")
    from .results import MixedRunsError
    try:
        out = report.write(p, Path(a.out), Path(a.build))
    except MixedRunsError as e:
        raise InputError(f"no datasheet written: {e}")
    print(f"datasheet written: {out}")
    return 0


def cmd_hand(a) -> int:
    from .hand import main as hand_main
    return hand_main(a)


def cmd_tables(a) -> int:
    need("pdk", "ngspice")
    from .gmid import main as gmid_main
    return gmid_main(a)


def cmd_netlist(a) -> int:
    import importlib
    from .netlist import emit
    mod = importlib.import_module(f"oxladder.blocks.{a.block}")
    backend, text = emit(mod.generate(_inputs(a)), a.backend)
    sys.stdout.write(text)
    return 0


def cmd_timing(a) -> int:
    from .timing import main as timing_main
    return timing_main(a)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="oxladder", description="SKY130 differential R-2R stimulus source: generate, simulate, sign off")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("run", help="simulate the blocks' benches and check them")
    _inputs_args(p)
    p.add_argument("--blocks")
    p.add_argument("--fault", help="plant a named fault (testing the checks)")
    p.add_argument("--results")
    p.add_argument("--unmet", help="the unmet list the run is held to (default oxladder/spec/unmet.yaml)")
    p.add_argument("--no-signoff", action="store_true",
                   help="schematic benches only: no layout, DRC, LVS or extracted re-simulation")
    p.set_defaults(fn=cmd_run)
    p = sub.add_parser("unmet", help="print the unmet list; with --results, hold a run to it")
    p.add_argument("--results", help="a results file to hold against the list")
    p.add_argument("--unmet", help="the list (default oxladder/spec/unmet.yaml)")
    p.set_defaults(fn=cmd_unmet)
    p = sub.add_parser("release", help="tag a release (refused while the unmet list holds a row not out of reach)")
    p.add_argument("--tag", default="v0")
    p.add_argument("--results", default=str(BUILD / "results.json"))
    p.add_argument("--unmet", help="the list (default oxladder/spec/unmet.yaml)")
    p.add_argument("--dry-run", action="store_true")
    p.set_defaults(fn=cmd_release)
    p = sub.add_parser("check", help="judge a results file against the spec table")
    p.add_argument("--results", default=str(BUILD / "results.json"))
    p.add_argument("--blocks")
    p.add_argument("--stages")
    p.set_defaults(fn=cmd_check)
    p = sub.add_parser("report", help="write the datasheet from a results file")
    p.add_argument("--results", default=str(BUILD / "results.json"))
    p.add_argument("--out", default=str(BUILD / "datasheet.md"))
    p.add_argument("--build", default=str(BUILD))
    p.set_defaults(fn=cmd_report)
    p = sub.add_parser("hand", help="hand analysis and device table")
    _inputs_args(p)
    p.set_defaults(fn=cmd_hand)
    p = sub.add_parser("tables", help="gm/ID tables from ngspice sweeps")
    _inputs_args(p)
    p.set_defaults(fn=cmd_tables)
    p = sub.add_parser("netlist", help="print a block's netlist")
    p.add_argument("block")
    p.add_argument("--backend", choices=["hdl21", "spice"])
    _inputs_args(p)
    p.set_defaults(fn=cmd_netlist)
    p = sub.add_parser("timing", help="where a run's time went (tool runs logged to OXLADDER_RUNLOG)")
    p.add_argument("--log", default=str(BUILD / "ci" / "runs.jsonl"))
    p.add_argument("--since", type=float, help="start time (seconds since the epoch) for the wall time")
    p.set_defaults(fn=cmd_timing)
    a = ap.parse_args(argv)
    try:
        return a.fn(a)
    except InputError as e:
        print(f"oxladder: error: {e}", file=sys.stderr)
        return 2
    except ToolError as e:
        print(f"oxladder: error: {e}", file=sys.stderr)
        return 3


if __name__ == "__main__":
    sys.exit(main())
