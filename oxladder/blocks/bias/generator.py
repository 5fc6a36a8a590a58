"""Bias distribution: bandgap core-current copy in (ibg), op-amp reference
current out (iop, sourced).  Self-biased cascode mirrors (hand.py).

Ports: vdd vss ibg iop

Faults:
  bias_mirror_2x   the PMOS output mirror device MP2 drawn at twice its width.
"""
from __future__ import annotations

from oxladder.netlist import Circuit

from . import hand

FAULTS = ("bias_mirror_2x",)


def generate(inputs=None, faults=()) -> Circuit:
    bad = set(faults) - set(FAULTS)
    if bad:
        raise ValueError(f"bias: unknown fault(s) {sorted(bad)}")
    d = hand.design()
    c = Circuit("oxl_bias", ["vdd", "vss", "ibg", "iop"])
    nu, nc, pu, pc = hand.N_UNIT, hand.N_CASC, hand.P_UNIT, hand.P_CASC
    # NMOS input: ibg = cascode gate NBC; RB down to X (mirror gate)
    c.res("RB", "ibg", "nx", "vss", l=round(hand.res_len(d["rb"]), 3), width="0p35")
    c.nfet("MN0C", "nx", "ibg", "ny", "vss", **nc, m=d["m_n_in"])
    c.nfet("MN0", "ny", "nx", "vss", "vss", **nu, m=d["m_n_in"])
    # NMOS copy x K_OP into the PMOS input leg
    c.nfet("MN1", "ny1", "nx", "vss", "vss", **nu, m=d["m_n_out"])
    c.nfet("MN1C", "pbc", "ibg", "ny1", "vss", **nc, m=d["m_n_out"])
    # PMOS input leg: MP1 (gate PZ), MP1C (gate PBC), RP from PZ to PBC
    c.pfet("MP1", "pw", "pz", "vdd", "vdd", **pu, m=d["m_p"])
    c.pfet("MP1C", "pz", "pbc", "pw", "vdd", **pc, m=d["m_p"])
    c.res("RP", "pz", "pbc", "vss", l=round(hand.res_len(d["rp"]), 3), width="0p35")
    # PMOS output (cascoded) into the op-amp's ibias pin
    wp = pu["w"] * (2 if "bias_mirror_2x" in faults else 1)
    c.pfet("MP2", "pw2", "pz", "vdd", "vdd", w=wp, l=pu["l"], m=d["m_p"])
    c.pfet("MP2C", "iop", "pbc", "pw2", "vdd", **pc, m=d["m_p"])
    return c
