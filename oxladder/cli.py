"""oxladder command line.

  oxladder run    [--config F] [--resolution N] [--swing V] [--load PF] [--corners a,b] [--form short|full]
                  [--blocks b,..] [--fault f] [--no-signoff]
  oxladder check  [--results build/results.json] [--blocks opamp,...]
  oxladder hand   print the hand analysis and device table
  oxladder tables build the gm/ID tables from ngspice sweeps
  oxladder netlist BLOCK   print a block's netlist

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
    from . import flow, results
    inputs = _inputs(a)
    # the whole flow simulates, lays out and signs off: every tool is checked up front
    need("pdk", "ngspice", "magic", "netgen", "klayout")
    blocks = a.blocks.split(",") if a.blocks else flow.available_blocks()
    unknown = set(blocks) - set(flow.available_blocks())
    if unknown:
        raise InputError(f"unknown or unbuilt block(s): {', '.join(sorted(unknown))}")
    build = Path(a.build)
    faults = tuple(f for f in (a.fault or "").split(",") if f)
    path = Path(a.results) if a.results else build / "results.json"
    # schematic benches and the sign-off stage side by side: the runner's slots keep one tool
    # process per core, layout tools first, then the longest runs
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as ex:
        stages = [ex.submit(flow.simulate, inputs, build, blocks, path, faults)]
        if not a.no_signoff:
            stages.append(ex.submit(flow.signoff, inputs, build, blocks, path, faults))
        for f in stages:
            f.result()
    lines, ok = results.check(flow.load_results(path), blocks=blocks)
    print(results.format_table(lines))
    print(f"\n{'ALL PASS' if ok else 'FAILURES'}: {sum(l['verdict'] == 'PASS' for l in lines)} of {len(lines)} rows pass")
    return 0 if ok else 1


def cmd_check(a) -> int:
    from . import results, flow
    p = Path(a.results)
    if not p.exists():
        raise InputError(f"no results file at {p}")
    try:
        data = flow.load_results(p)
    except ValueError as e:
        raise InputError(f"results file {p} is not valid JSON: {e}")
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
    out = report.write(p, Path(a.out), Path(a.build))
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
    p.add_argument("--no-signoff", action="store_true",
                   help="schematic benches only: no layout, DRC, LVS or extracted re-simulation")
    p.set_defaults(fn=cmd_run)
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
