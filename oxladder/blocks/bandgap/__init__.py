"""Bandgap block: Banba current-mode core on pnp_05v5 with start-up leg.

benches(inputs, faults) -> [(Bench, [Condition, ...]), ...] (blocks/README.md)
"""
from __future__ import annotations

from pathlib import Path

from oxladder.conditions import mc_set
from oxladder.netlist import emit
from oxladder.runner import Bench

from . import hand  # noqa: F401
from .datasheet import plots  # noqa: F401
from .generator import FAULTS, generate  # noqa: F401

BENCH_DIR = Path(__file__).with_name("benches")
BLOCK = "bandgap"
# the bias block's input diode level at the ibg port (bias currents bench
# measures it with the real bias block: 0.93-0.99 V)
VIBG = 0.95

MEASURES = {
    "tempsweep": ["vref_27c", "drift_ppm", "ibg_27c_ua", "ibg_min_ua", "ibg_max_ua"],
    "tempsweep_mc": ["drift_ppm", "vref_27c"],
    # benches/startup.spice: started (all four cases), each case's verdict, its error
    # from the DC value at 20 us after the ramp's start (ramp1ms: after its end) and the
    # time from which Vref stays within 1 %
    "startup": ["started", "started_ramp10us", "started_ramp1us", "started_zero", "started_ramp1ms",
                "vref_dc", "vref_err20_ramp10us_pct", "vref_err20_ramp1us_pct", "vref_err20_zero_pct",
                "vref_err20_ramp1ms_pct", "t_band_ramp10us_us", "t_band_ramp1us_us", "t_band_zero_us",
                "t_band_ramp1ms_us"],
    "supply": ["power_uw", "vref_op", "line_mv_per_v", "psrr_1k_db", "psrr_1m_db", "noise_uvrms"],
}
PARAMS = {
    "tempsweep": {},
    "tempsweep_mc": {"TSTEP": 5},
    # started = Vref within 1 % of its DC value (the op of the same deck) from 20 us on,
    # for a 10 us and a 1 us VDD ramp and a copy held at the zero state, and from 20 us
    # after a 1 ms ramp ends (docs/limits.md, bandgap.startup).  VDC_MIN..VDC_MAX (the
    # bandgap.vref limits) only tell the working state from another DC solution: a DC
    # value outside it gives started = 0.
    "startup": {"VDC_MIN": 1.1, "VDC_MAX": 1.3},
    "supply": {},
}


def benches(inputs, faults=()):
    faults = tuple(f for f in faults if f in FAULTS)   # other blocks' faults are not ours
    netlist = {"bandgap.spice": emit(generate(inputs, faults))[1]}
    conds = inputs.conditions()
    # the temperature sweep runs inside the deck (-40..125 C): one run per
    # corner and supply is enough, the condition's temperature is irrelevant
    seen, sweep_conds = set(), []
    for c in conds:
        k = (c.corner, c.vdd)
        if k not in seen:
            seen.add(k)
            sweep_conds.append(c)
    out = []
    for name in ("tempsweep", "startup", "supply"):
        b = Bench(BLOCK, name, BENCH_DIR / f"{name}.spice", netlist, MEASURES[name],
                  params={"VIBG": VIBG, **PARAMS[name]})
        out.append((b, sweep_conds if name == "tempsweep" else conds))
    # Monte Carlo: global process + mismatch ("mc" section, MC_MM_SWITCH=1)
    b = Bench(BLOCK, "tempsweep_mc", BENCH_DIR / "tempsweep_mc.spice", netlist, MEASURES["tempsweep_mc"],
              params={"VIBG": VIBG, **PARAMS["tempsweep_mc"]})
    out.append((b, [mc_set(inputs.seeds, kind="mcp")]))
    return out
