"""Top-level chain: bandgap, bias, reference drivers, DAC ladder + output buffer (hand.py).

Ports: vdd vss d0 .. d<N-1> outp outn
Every block comes from its own generator (bandgap, bias, op-amp, dac); the reference drivers
and the top bias mirror are drawn here from kit devices.  Nothing ideal inside.

Faults: the DAC generator's (leg_2r_open, switch_4x), the op-amp's, the bandgap's and the
bias block's faults pass through to the block that owns them.
"""
from __future__ import annotations

from oxladder.netlist import Circuit

from . import hand


def _faults_for(module_faults, faults):
    return tuple(f for f in faults if f in module_faults)


def known_faults():
    from oxladder.blocks.dac.generator import FAULTS as DF
    from oxladder.blocks.opamp.generator import FAULTS as OF
    from oxladder.blocks.bandgap.generator import FAULTS as BF
    from oxladder.blocks.bias.generator import FAULTS as IF
    return tuple(DF) + tuple(OF) + tuple(BF) + tuple(IF)


def _mim_array(c: Circuit, name, top, bot, c_pf):
    from oxladder.blocks.dac.hand import mim_side
    m = max(1, round(c_pf / hand.CF_UNIT_PF))
    side = mim_side(c_pf / m)
    c.mim(name, top, bot, side, side, m=m)


def generate(inputs, faults=()) -> Circuit:
    from oxladder.blocks.bandgap import generator as bgg
    from oxladder.blocks.bias import generator as big
    from oxladder.blocks.dac import generator as dg
    from oxladder.blocks.opamp import generator as og

    faults = tuple(faults)
    bad = set(faults) - set(known_faults())
    if bad:
        raise ValueError(f"top: unknown fault(s) {sorted(bad)}")
    d = hand.design(inputs)
    N = inputs.resolution
    bits = [f"d{i}" for i in range(N)]
    top = Circuit(f"oxl_top{N}", ["vdd", "vss"] + bits + ["outp", "outn"])

    bg = bgg.generate(inputs, _faults_for(bgg.FAULTS, faults))
    bias = big.generate(inputs, _faults_for(big.FAULTS, faults))
    oa = og.generate(inputs, _faults_for(og.FAULTS, faults))       # the DAC's output buffer
    dac = dg.generate_buffered(inputs, _faults_for(dg.FAULTS, faults), opamp=oa)

    top.inst("xbg", bg, vdd="vdd", vss="vss", vref="vbg", ibg="ibg")
    top.inst("xbias", bias, vdd="vdd", vss="vss", ibg="ibg", iop="iop")

    # ---- top bias mirror: iop (sourced) -> nfet diode -> pfet mirror ----------------------
    nu, pu = hand.N_UNIT, hand.P_UNIT
    top.nfet("mnb0", "iop", "iop", "vss", "vss", nu["w"], nu["l"], m=hand.M_IOP)
    top.nfet("mnb1", "pbd", "iop", "vss", "vss", nu["w"], nu["l"], m=hand.M_OPAMP + hand.M_TAIL)
    top.pfet("mpb0", "pbd", "pbd", "vdd", "vdd", pu["w"], pu["l"], m=hand.M_OPAMP + hand.M_TAIL)
    top.pfet("mpb2", "ib_dac", "pbd", "vdd", "vdd", pu["w"], pu["l"], m=hand.M_OPAMP)
    top.pfet("mpbn", "ntail", "pbd", "vdd", "vdd", pu["w"], pu["l"], m=hand.M_TAIL)   # refn OTA
    top.nfet("mnt", "ptail", "iop", "vss", "vss", nu["w"], nu["l"], m=hand.M_TAIL)    # refp OTA

    # bandgap noise filter: vbg -[R]- vbf, C to vss (vbf loads only a gate)
    nets = ["vbg"] + [f"rflt_{i}" for i in range(1, hand.R_FILT_SEGS)] + ["vbf"]
    for i in range(hand.R_FILT_SEGS):
        top.res(f"rflt{i}", nets[i], nets[i + 1], "vss", l=hand.R_FILT_SEG_L, width="0p35")
    _mim_array(top, "cflt", "vbf", "vss", hand.C_FILT_PF)

    # ---- string on refp: taps fbp (= vbf), vcm, refn set point (hand.design) -------------
    tap = {d.t_fb: "fbp", d.t_cm: "vcm", d.t_n: "rnset"}
    snet = ["vss"] + [tap.get(k, f"rst_{k}") for k in range(1, d.n)] + ["refp"]
    for k in range(d.n):
        top.res(f"rst{k}", snet[k + 1], snet[k], "vss", l=hand.R_STR_L, width=hand.R_STR_W)

    # ---- refp driver: nfet pair, pfet mirror, PMOS pass from vdd, Miller Cc --------------
    pp, pl, ps = hand.P_PAIR, hand.P_LOAD, hand.P_PASS
    top.nfet("mpa1", "pa", "fbp", "ptail", "vss", pp["w"], pp["l"], m=pp["m"])    # feedback side
    top.nfet("mpa2", "pgo", "vbf", "ptail", "vss", pp["w"], pp["l"], m=pp["m"])
    top.pfet("mpl1", "pa", "pa", "vdd", "vdd", pl["w"], pl["l"], m=pl["m"])
    top.pfet("mpl2", "pgo", "pa", "vdd", "vdd", pl["w"], pl["l"], m=pl["m"])
    top.pfet("mpp", "refp", "pgo", "vdd", "vdd", ps["w"], ps["l"], nf=ps["nf"], m=ps["m"])
    _mim_array(top, "ccp", "pgo", "refp", hand.CC_P_PF)

    # ---- refn driver: pfet pair, nfet mirror, NMOS pass to vss, Miller Cc ----------------
    np_, nl, ns = hand.N_PAIR, hand.N_LOAD, hand.N_PASS
    top.pfet("mna1", "na", "refn", "ntail", "vdd", np_["w"], np_["l"], m=np_["m"])   # feedback side
    top.pfet("mna2", "ngo", "rnset", "ntail", "vdd", np_["w"], np_["l"], m=np_["m"])
    top.nfet("mnl1", "na", "na", "vss", "vss", nl["w"], nl["l"], m=nl["m"])
    top.nfet("mnl2", "ngo", "na", "vss", "vss", nl["w"], nl["l"], m=nl["m"])
    top.nfet("mnp", "refn", "ngo", "vss", "vss", ns["w"], ns["l"], nf=ns["nf"], m=ns["m"])
    _mim_array(top, "ccn", "ngo", "refn", hand.CC_N_PF)

    if hand.C_DEC_PF > 0:
        _mim_array(top, "cdn", "refn", "vss", hand.C_DEC_PF)
        _mim_array(top, "cdp", "refp", "vss", hand.C_DEC_PF)

    # ---- DAC: ladder + output buffer -------------------------------------------------------
    top.inst("xdac", dac, vdd="vdd", vss="vss", refp="refp", refn="refn", vcm="vcm", ibias="ib_dac",
             outp="outp", outn="outn", **{b: b for b in bits})
    return top
