"""Differential voltage-mode R-2R ladder (res_high_po), CMOS inverter-style bit switches.

Ports: vdd vss refp refn d0 .. d<N-1> outp outn
  d<i>: digital code bit (0 / vdd), buffered on chip by two inverters:
        d<i> -> inverter -> db<i> (gates of the P-ladder switch)
                         -> inverter -> dd<i> (gates of the N-ladder switch)
  P ladder: switch = inverter powered from refp/refn with input db<i>: leg = refp when d<i>=1.
  N ladder: same switch with input dd<i>: leg = refn when d<i>=1.
  Terminations: P to refn, N to refp, each through a replica switch whose input is tied
  so that it always conducts (same Ron as a bit leg).
Every R is one unit and every 2R two units in series; one dummy unit at each end of each
ladder with both ends on vss.  Sizes come from hand.design().

Faults:
  leg_2r_open  the P-ladder MSB 2R leg is opened (its ladder-side unit hangs on a spare net)
  switch_4x    the MSB bit switch (P and N ladder switches of that bit) is 4x too narrow
"""
from __future__ import annotations

from oxladder.netlist import Circuit

from . import hand

FAULTS = ("leg_2r_open", "switch_4x")


def _switch(name, wn, wp, nf_n, nf_p):
    c = Circuit(name, ["inp", "hi", "lo", "out", "vdd", "vss"])
    c.pfet("mp", "out", "inp", "hi", "vdd", w=wp, l=hand.L_SW, nf=nf_p)
    c.nfet("mn", "out", "inp", "lo", "vss", w=wn, l=hand.L_SW, nf=nf_n)
    return c


def _inverter(name, wn, wp):
    c = Circuit(name, ["inp", "out", "vdd", "vss"])
    c.pfet("mp", "out", "inp", "vdd", "vdd", w=wp, l=hand.L_SW)
    c.nfet("mn", "out", "inp", "vss", "vss", w=wn, l=hand.L_SW)
    return c


def generate(inputs, faults=()) -> Circuit:
    bad = set(faults) - set(FAULTS)
    if bad:
        raise ValueError(f"unknown dac fault(s): {sorted(bad)} (known: {FAULTS})")
    d = hand.design(inputs)
    N = d.resolution
    bits = [f"d{i}" for i in range(N)]
    top = Circuit(f"dac{N}", ["vdd", "vss", "refp", "refn"] + bits + ["outp", "outn"])
    sw = _switch("dac_sw", d.wn_sw, d.wp_sw, d.nf_n, d.nf_p)
    nf_n4, nf_p4 = max(1, d.nf_n // 4), max(1, d.nf_p // 4)
    sw_weak = _switch("dac_sw_weak", d.wn_sw / 4, d.wp_sw / 4, nf_n4, nf_p4)
    inv = _inverter("dac_inv", d.wn_drv, d.wp_drv)
    W, L = d.res_width, d.res_l

    def unit(name, a, b):
        top.res(name, a, b, "vss", l=L, width=W)

    for i in range(N):
        top.inst(f"inva{i}", inv, inp=f"d{i}", out=f"db{i}", vdd="vdd", vss="vss")
        top.inst(f"invb{i}", inv, inp=f"db{i}", out=f"dd{i}", vdd="vdd", vss="vss")

    for side, gate, term_hi_on in (("p", "db", False), ("n", "dd", True)):
        # dummies at both ends
        unit(f"r{side}dum0", "vss", "vss")
        unit(f"r{side}dum1", "vss", "vss")
        # termination: two units + replica switch always connecting to refn (P) / refp (N)
        unit(f"r{side}t0", f"{side}n0", f"{side}tm")
        unit(f"r{side}t1", f"{side}tm", f"{side}tl")
        top.inst(f"sw{side}t", sw, inp=("vss" if term_hi_on else "vdd"), hi="refp", lo="refn",
                 out=f"{side}tl", vdd="vdd", vss="vss")
        for i in range(N):
            weak = "switch_4x" in faults and i == N - 1
            top.inst(f"sw{side}{i}", sw_weak if weak else sw, inp=f"{gate}{i}", hi="refp", lo="refn",
                     out=f"{side}l{i}", vdd="vdd", vss="vss")
            unit(f"r{side}leg{i}a", f"{side}l{i}", f"{side}m{i}")
            node = f"{side}n{i}"
            if side == "p" and i == N - 1 and "leg_2r_open" in faults:
                node = "p_open_leg"
            unit(f"r{side}leg{i}b", f"{side}m{i}", node)
            if i < N - 1:
                unit(f"r{side}rung{i}", f"{side}n{i}", f"{side}n{i + 1}")
    # outputs: the MSB nodes
    return _rename_outputs(top, N)


def _rename_outputs(top: Circuit, N: int) -> Circuit:
    """Name the MSB ladder nodes outp / outn."""
    ren = {f"pn{N - 1}": "outp", f"nn{N - 1}": "outn"}
    for dev in top.devices:
        dev.pins = [(p, ren.get(n, n)) for p, n in dev.pins]
    for ins in top.instances:
        ins.conns = {k: ren.get(v, v) for k, v in ins.conns.items()}
    return top


def opamp_circuit(inputs):
    """The op-amp from oxladder/blocks/opamp (its errors stand: the DAC is always buffered)."""
    from oxladder.blocks.opamp import generator as og
    return og.generate(inputs)


def generate_buffered(inputs, faults=(), opamp=None, cf_pf=None) -> Circuit:
    """Ladder + fully differential op-amp in the inverting configuration, gain -1 per side.

    The op-amp has one input pair, so it cannot be wrapped around the ladder as a follower:
    the ladder drives the virtual-ground nodes through Rin and the outputs feed back through
    Rf.  The ladder's Thevenin resistance is R at every code (voltage-mode R-2R with equal
    switch resistance), so the loading is a code-independent gain term, and it is absorbed:
    Rin = 1 unit (R) in series with the ladder's R gives 2R, and Rf = 2 units (2R): |gain| = 1
    from the same unit resistor, ratio-matched.  Polarity: the ladder's outp drives the side
    whose output is the op-amp's outn, so outp - outn keeps the ladder's sign.
    Cf (hand.CF_PF, cap_mim_m3_1) across each Rf damps the loop (see hand.py).
    Ports: vdd vss refp refn d0.. vcm ibias outp outn.
    """
    opamp = opamp or opamp_circuit(inputs)
    d = hand.design(inputs)
    N = d.resolution
    lad = generate(inputs, faults)
    bits = [f"d{i}" for i in range(N)]
    top = Circuit(f"dac{N}_buf", ["vdd", "vss", "refp", "refn"] + bits + ["vcm", "ibias", "outp", "outn"])
    top.inst("xlad", lad, vdd="vdd", vss="vss", refp="refp", refn="refn",
             outp="lp", outn="ln", **{b: b for b in bits})
    W, L = d.res_width, d.res_l
    # ladder outp -> Rin -> op-amp inn; op-amp outp -> Rf -> inn  (op-amp outp = -lp)
    top.res("rinp", "lp", "vgn", "vss", l=L, width=W)
    top.res("rfp0", "oa_p", "fbp", "vss", l=L, width=W)
    top.res("rfp1", "fbp", "vgn", "vss", l=L, width=W)
    top.res("rinn", "ln", "vgp", "vss", l=L, width=W)
    top.res("rfn0", "oa_n", "fbn", "vss", l=L, width=W)
    top.res("rfn1", "fbn", "vgp", "vss", l=L, width=W)
    cf = hand.design(inputs).cf_pf if cf_pf is None else cf_pf
    if cf > 0:
        side = hand.mim_side(cf)
        top.mim("cfp", "oa_p", "vgn", side, side)
        top.mim("cfn", "oa_n", "vgp", side, side)
    top.inst("xoa", opamp, vdd="vdd", vss="vss", inp="vgp", inn="vgn", outp="oa_p", outn="oa_n",
             vcm="vcm", ibias="ibias")
    # op-amp outp = -(lp - cm) + cm  ->  it is the DAC's outn; op-amp outn is the DAC's outp
    ren = {"oa_p": "outn", "oa_n": "outp"}
    for dev in top.devices:
        dev.pins = [(p, ren.get(n, n)) for p, n in dev.pins]
    for ins in top.instances:
        ins.conns = {k: ren.get(v, v) for k, v in ins.conns.items()}
    return top
