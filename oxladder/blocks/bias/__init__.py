"""Bias distribution block: bandgap core-current copy -> op-amp reference.

benches(inputs, faults) -> [(Bench, [Condition, ...]), ...] (blocks/README.md)
The currents bench runs the real bandgap (oxladder.blocks.bandgap) as the
source, so the delivered current carries the reference's own spread.
"""
from __future__ import annotations

from pathlib import Path

from oxladder.conditions import mc_set
from oxladder.netlist import emit
from oxladder.runner import Bench

from . import hand  # noqa: F401
from .generator import FAULTS, generate  # noqa: F401

BENCH_DIR = Path(__file__).with_name("benches")
BLOCK = "bias"
VIOP = 0.75          # the op-amp's ibias diode level (nfet_01v8 at 20 uA)

MEASURES = {
    "currents": ["iop_ua", "iref_err_pct", "v_ibg", "rout_mohm"],
    "currents_mc": ["iop_ua", "iref_err_pct"],
    # the op-amp run from this bias (no ideal current at its ibias pin)
    "opamp_biased": ["iop_ua", "op_power_mw", "v_ibias", "op_dc_gain_db", "op_ugb_mhz", "op_pm_deg"],
}


def benches(inputs, faults=()):
    from oxladder.blocks.bandgap import generate as bandgap
    bg_faults = tuple(f for f in faults if f in __import__(
        "oxladder.blocks.bandgap.generator", fromlist=["FAULTS"]).FAULTS)
    my_faults = tuple(f for f in faults if f in FAULTS)
    netlists = {"bandgap.spice": emit(bandgap(inputs, bg_faults))[1],
                "bias.spice": emit(generate(inputs, my_faults))[1]}
    params = {"VIOP": VIOP, "IOP_UA": hand.K_OP * hand.I_IN * 1e6}
    out = [(Bench(BLOCK, "currents", BENCH_DIR / "currents.spice", netlists, MEASURES["currents"],
                  params=params), inputs.conditions())]
    from oxladder.blocks.opamp import generate as opamp, subckt_name
    from oxladder.blocks.opamp import hand as opamp_hand
    op_faults = tuple(f for f in faults if f in __import__(
        "oxladder.blocks.opamp.generator", fromlist=["FAULTS"]).FAULTS)
    nets_op = dict(netlists, **{"opamp.spice": emit(opamp(inputs, op_faults))[1]})
    out.append((Bench(BLOCK, "opamp_biased", BENCH_DIR / "opamp_biased.spice", nets_op,
                      MEASURES["opamp_biased"],
                      params={"VCM": opamp_hand.VCM, "CL": f"{inputs.load_pf:g}p",
                              "SUBCKT": subckt_name(op_faults)}),
                inputs.conditions()))
    out.append((Bench(BLOCK, "currents_mc", BENCH_DIR / "currents_mc.spice", netlists, MEASURES["currents_mc"],
                      params=params), [mc_set(inputs.seeds, kind="mcp")]))
    return out
