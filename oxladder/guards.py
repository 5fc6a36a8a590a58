"""Hang guards and run-order hints: the only wall-clock figures in the tool.

Every run ends on counts (ngspice iteration and stepping limits, tstep/tmax, numbers of
codes, samples and corners; Magic, netgen and KLayout end when their script does).  A
hang guard only stops a tool that has stopped making progress: each is the smaller of ten
times the longest run of that tool measured in `make test` on two cores and that stage's
share of the 45-minute budget, and never below a minute (a process start on a loaded
machine).  Hitting one is a tool fault, reported with its command (runner.ToolFault), never
a figure and never a pass.

Longest runs in three `taskset -c 0,1 make test` runs on clean clones (2026-12-16; the
machine's speed varied by 40 % between them): ngspice 151-239 s (the extracted ladder's code
sweep, sparse solver; 661 s with KLU), Magic 12.6-16.0 s (the top's LVS extraction), KLayout
17.8-27.7 s (the top's full DRC deck), netgen 0.2-0.25 s.
"""
from __future__ import annotations

BUDGET_S = 2700.0
FLOOR_S = 60.0


def _guard(longest_2core_s: float, share: float) -> float:
    return max(FLOOR_S, min(10 * longest_2core_s, share * BUDGET_S))


NGSPICE_S = _guard(239.0, 0.5)      # 2390 s against 1350 s: 1350 s
MAGIC_S = _guard(16.0, 0.25)        # 160 s
KLAYOUT_S = _guard(27.7, 0.25)      # 277 s
NETGEN_S = _guard(0.25, 0.25)       # 60 s (the floor)
VERSION_S = FLOOR_S                 # a tool's --version at start-up

# Layout tools (Magic, KLayout, netgen) go before simulations: a block's extracted re-runs
# and the top's layout wait on them.
LAYOUT_PRIORITY = 1e9

# Run order: a free slot goes to the run expected to be longest, so the cores finish together.
# CPU-seconds of the longest run of each bench in `make test`'s run (8-core machine,
# 2026-12-16); a scheduling hint, never a figure.  Unknown benches count 5.
EXPECTED_CPU_S = {
    ("dac", "codesweep", "pex"): 151,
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
