"""Hang guards and run-order hints: the only wall-clock figures in the tool.

Every run ends on counts (ngspice iteration and stepping limits, tstep/tmax, numbers of
codes, samples and corners; Magic, netgen and KLayout end when their script does).  A
hang guard only stops a tool that has stopped making progress: each is the smaller of
ten times the longest run of that tool measured on two cores and that stage's share of
the 45-minute `make test` budget.  Hitting one is a tool fault, reported with its
command (runner.ToolFault), never a figure and never a pass.

Longest runs measured on 2 cores (taskset -c 0,1, `make test`, 2026-12-16): see the
figures beside each guard; the budget shares are of the 2700 s that CI may use.
"""
from __future__ import annotations

BUDGET_S = 2700.0

# ngspice: the longest bench run is the extracted ladder's code sweep (R+C, 256 codes).
NGSPICE_S = min(10 * 180.0, 0.5 * BUDGET_S)
# Magic: a layout build, extraction or DRC of the routed top.
MAGIC_S = min(10 * 60.0, 0.25 * BUDGET_S)
# KLayout: the kit's full DRC deck on the routed top; ring/shield checks and pictures.
KLAYOUT_S = min(10 * 60.0, 0.25 * BUDGET_S)
# netgen: LVS of the routed top.
NETGEN_S = min(10 * 30.0, 0.25 * BUDGET_S)
# a tool's --version at start-up
VERSION_S = 30.0

# Layout tools (Magic, KLayout, netgen) go before simulations: a block's extracted re-runs
# and the top's layout wait on them.
LAYOUT_PRIORITY = 1e9

# Run order: a free slot goes to the run expected to be longest, so the cores finish together.
# CPU-seconds of the longest run of each bench in `make test`'s run (8-core machine,
# 2026-12-16); a scheduling hint, never a figure.  Unknown benches count 5.
EXPECTED_CPU_S = {
    ("dac", "codesweep", "pex"): 956,
    ("opamp", "loopgain", "pex"): 61,
    ("opamp", "slew", "pex"): 48,
    ("top", "codesweep", "sch"): 45,
    ("opamp", "noise", "pex"): 24,
    ("opamp", "swing", "pex"): 19,
    ("top", "step", "sch"): 13,
    ("dac", "codesweep", "sch"): 10,
    ("dac", "codesweep_mc", "sch"): 9,
    ("dac", "step", "sch"): 8,
    ("opamp", "psrr", "pex"): 6,
}


def expected_cost(bench, cond) -> float:
    return float(EXPECTED_CPU_S.get((bench.block, bench.name, bench.stage), 5.0))
