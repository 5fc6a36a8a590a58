"""Bandgap generator: Banba current-mode core on pnp_05v5, res_high_po
resistors, a 5-transistor OTA, and a start-up leg (see hand.py).

Ports: vdd vss vref ibg
  vref  reference output (R3 to vss, C_REF filter)
  ibg   a copy of the core current I (~5 uA, nearly temperature flat),
        sourced out of the block into the bias distribution.

Faults:
  startup_removed   the start-up leg (MS1, MS2, MS3) is left out.
"""
from __future__ import annotations

import math

from oxladder.netlist import Circuit

from . import hand

FAULTS = ("startup_removed",)


def _res_chain(c: Circuit, name: str, a: str, b: str, r: float, sub: str = "vss", width: str = None):
    """Resistor r from a to b as equal series segments (hand.SEG_MAX each)."""
    width = width or hand.RES_WIDTH
    n = hand.segments_for(r, width)
    l = round(hand.res_length(r, n, width), 3)
    nets = [a] + [f"{name.lower()}_{i}" for i in range(1, n)] + [b]
    for i in range(n):
        c.res(f"{name}_{i}", nets[i], nets[i + 1], sub, l=l, width=width)


def generate(inputs=None, faults=()) -> Circuit:
    bad = set(faults) - set(FAULTS)
    if bad:
        raise ValueError(f"bandgap: unknown fault(s) {sorted(bad)}")
    d = hand.design(k_trim=hand.K_TRIM)
    s = hand.sizes(d)
    c = Circuit("oxl_bandgap", ["vdd", "vss", "vref", "ibg"])
    pu, pp, nl = s["p_unit"], s["p_pair"], s["n_load"]

    # PMOS current sources on the VG line; MP0 (DIODE_UNITS units) is the
    # diode that MND drives from the OTA output NG
    c.pfet("MP0", "vg", "vg", "vdd", "vdd", **dict(pu, m=pu["m"] * hand.DIODE_UNITS))
    c.pfet("MP1", "va", "vg", "vdd", "vdd", **pu)
    c.pfet("MP2", "vb", "vg", "vdd", "vdd", **pu)
    c.pfet("MP3", "vr", "vg", "vdd", "vdd", **pu)
    c.pfet("MP4", "ibg", "vg", "vdd", "vdd", **dict(pu, m=hand.ibg_units(d)))
    c.pfet("MPT", "tail", "vg", "vdd", "vdd", **s["p_tail"])

    # core: Q1 (x1) at VA, R1 + Q2 (xN) at VB, R2 = R2a + R2b at each node
    c.pnp("Q1", "vss", "vss", "va", size="3p40", m=1)
    _res_chain(c, "R1", "vb", "e2", d.r1)
    c.pnp("Q2", "vss", "vss", "e2", size="3p40", m=d.n_ratio)
    r2b = d.tap * d.r2
    r2a = d.r2 - r2b
    _res_chain(c, "R2AA", "va", "ta", r2a)
    _res_chain(c, "R2AB", "ta", "vss", r2b)
    _res_chain(c, "R2BA", "vb", "tb", r2a)
    _res_chain(c, "R2BB", "tb", "vss", r2b)
    _res_chain(c, "R3", "vr", "vss", d.r3, width=hand.R3_WIDTH)
    c.mim("CREF", "vr", "vss", **s["c_ref"])
    # output low-pass (hand.py FILTER): RF in series, CF at the port.  No DC
    # current flows in RF: the port drives only a follower's gate.
    n = hand.rf_segments()
    l = round(hand.rf_length() / n, 3)
    nets = ["vr"] + [f"rf{i}" for i in range(1, n)] + ["vref"]
    for i in range(n):
        c.res(f"RF_{i}", nets[i], nets[i + 1], "vss", l=l, width=hand.RF_WIDTH)
    c.mim("CF", "vref", "vss", **s["c_f"])

    # OTA: PMOS pair (bulk at its common source, own n-well: no body effect,
    # so the tap can sit higher within the 1.62 V headroom), NMOS mirror.
    # NG = A (TA - TB): the non-inverting (diode-side) input senses TA
    # (NG up -> MND more current -> VG down -> more core current).
    # (PAIR_SKEW = 1: MIA and MIB equal; see hand.py)
    c.pfet("MIA", "da", "ta", "tail", "tail", **pp)
    c.pfet("MIB", "ng", "tb", "tail", "tail", **dict(pp, w=round(pp["w"] / hand.PAIR_SKEW, 3)))
    c.nfet("MLA", "da", "da", "vss", "vss", **nl)
    c.nfet("MLB", "ng", "da", "vss", "vss", **nl)
    c.mim("CNG", "ng", "vss", **s["c_ng"])
    c.nfet("MND", "vg", "ng", "vss", "vss", **s["n_drive"])

    if "startup_removed" not in faults:
        c.pfet("MS1", "sx", "vg", "vdd", "vdd", **pu)
        # sense resistor: SX = I * RS crosses the inverter threshold at
        # about half the design current (hand.py)
        n = max(1, math.ceil(hand.rs_length() / 60.0))
        l = round(hand.rs_length() / n, 3)
        nets = ["sx"] + [f"sx{i}" for i in range(1, n)] + ["vss"]
        for i in range(n):
            c.res(f"RS_{i}", nets[i], nets[i + 1], "vss", l=l, width="0p35")
        # MS3 (PMOS, gate SX) charges the OTA output NG while SX is low:
        # MND turns on and pulls VG down, with no help needed from the OTA
        # (whose tail is a VG copy).  NG keeps its charge on C_NG when MS3
        # lets go, so the OTA takes over from a high-current state.
        c.pfet("MS3", "ng", "sx", "vdd", "vdd", **s["s_inj"])
    return c
