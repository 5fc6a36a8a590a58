"""Top-level chain: bandgap, bias, reference buffer, DAC ladder + output buffer (hand.py).

Ports: vdd vss d0 .. d<N-1> outp outn
Every block comes from its own generator (bandgap, bias, op-amp, dac); the reference buffer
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
    from oxladder.blocks.dac import hand as dh
    from oxladder.blocks.opamp import generator as og

    faults = tuple(faults)
    bad = set(faults) - set(known_faults())
    if bad:
        raise ValueError(f"top: unknown fault(s) {sorted(bad)}")
    d = hand.design(inputs)
    dd = dh.design(inputs)
    N = inputs.resolution
    bits = [f"d{i}" for i in range(N)]
    top = Circuit(f"oxl_top{N}", ["vdd", "vss"] + bits + ["outp", "outn"])

    bg = bgg.generate(inputs, _faults_for(bgg.FAULTS, faults))
    bias = big.generate(inputs, _faults_for(big.FAULTS, faults))
    oa = og.generate(inputs, _faults_for(og.FAULTS, faults))
    dac = dg.generate_buffered(inputs, _faults_for(dg.FAULTS, faults), opamp=oa)

    top.inst("xbg", bg, vdd="vdd", vss="vss", vref="vbg", ibg="ibg")
    top.inst("xbias", bias, vdd="vdd", vss="vss", ibg="ibg", iop="iop")

    # ---- top bias mirror: iop (sourced) -> nfet diode -> pfet mirror ----------------------
    nu, pu = hand.N_UNIT, hand.P_UNIT
    top.nfet("mnb0", "iop", "iop", "vss", "vss", nu["w"], nu["l"], m=hand.M_IOP)
    top.nfet("mnb1", "pbd", "iop", "vss", "vss", nu["w"], nu["l"], m=2 * hand.M_OPAMP)
    top.pfet("mpb0", "pbd", "pbd", "vdd", "vdd", pu["w"], pu["l"], m=2 * hand.M_OPAMP)
    top.pfet("mpb1", "ib_ref", "pbd", "vdd", "vdd", pu["w"], pu["l"], m=hand.M_OPAMP)
    top.pfet("mpb2", "ib_dac", "pbd", "vdd", "vdd", pu["w"], pu["l"], m=hand.M_OPAMP)
    top.nfet("mnt", "ftail", "iop", "vss", "vss", nu["w"], nu["l"], m=hand.M_TAIL)

    # ---- follower: vb = vbg (nfet pair, pfet mirror, PMOS pass, Miller Cc) --------------
    fp, fl, fs = hand.F_PAIR, hand.F_LOAD, hand.F_PASS
    top.nfet("mf1", "fa", "vb", "ftail", "vss", fp["w"], fp["l"], m=fp["m"])    # feedback side
    # bandgap noise filter: vbg -[R]- vbf, C to vss
    nets = ["vbg"] + [f"rflt_{i}" for i in range(1, hand.R_FILT_SEGS)] + ["vbf"]
    for i in range(hand.R_FILT_SEGS):
        top.res(f"rflt{i}", nets[i], nets[i + 1], "vss", l=hand.R_FILT_SEG_L, width="0p35")
    _mim_array(top, "cflt", "vbf", "vss", hand.C_FILT_PF)
    top.nfet("mf2", "fo", "vbf", "ftail", "vss", fp["w"], fp["l"], m=fp["m"])
    top.pfet("mfl1", "fa", "fa", "vdd", "vdd", fl["w"], fl["l"], m=fl["m"])
    top.pfet("mfl2", "fo", "fa", "vdd", "vdd", fl["w"], fl["l"], m=fl["m"])
    top.pfet("mfp", "vb", "fo", "vdd", "vdd", fs["w"], fs["l"], nf=fs["nf"], m=fs["m"])
    _mim_array(top, "cfc", "fo", "vb", hand.CC_PF)

    # ---- strings on vb (DAC unit resistor) ------------------------------------------------
    W, L = dd.res_width, dd.res_l

    def chain(name, a, b, n):
        nets = [a] + [f"{name}_{i}" for i in range(1, n)] + [b]
        for i in range(n):
            top.res(f"{name}{i}", nets[i], nets[i + 1], "vss", l=L, width=W)

    chain("rva", "vb", "vcm", d.vcm_a)
    chain("rvb", "vcm", "vss", d.vcm_b)
    chain("rha", "vb", "vy", 2)
    chain("rhb", "vy", "vss", 2)

    # ---- reference amplifier: FD op-amp, inverting, gain nf/ni ---------------------------
    chain("rinn", "vb", "rgn", d.ni)            # -> op-amp inn
    if d.ni > 1:
        chain("rinp", "vy", "rgp", d.ni - 1)    # -> op-amp inp (+1 u of string Thevenin)
    else:
        raise ValueError("top: ni must be >= 2")
    # op-amp outp -> Rf -> inn: outp = -(vb side) -> refn ; outn -> refp
    chain("rfn", "refn", "rgn", d.nf)
    chain("rfp", "refp", "rgp", d.nf)
    # split feedback: Rf (DC) from the decoupled reference nodes, Cf (HF) from the op-amp
    # outputs; Riso isolates the op-amp from the decoupling caps and the switch capacitance
    if hand.R_ISO_L <= 0:
        oa_n, oa_p = "refn", "refp"
    else:
        oa_n, oa_p = "oa_rn", "oa_rp"
    _mim_array(top, "cfn", oa_n, "rgn", d.cf_pf)
    _mim_array(top, "cfp", oa_p, "rgp", d.cf_pf)
    if hand.R_ISO_L > 0:
        top.res("risn", "oa_rn", "refn", "vss", l=hand.R_ISO_L, width=hand.R_ISO_W, m=hand.R_ISO_M)
        top.res("risp", "oa_rp", "refp", "vss", l=hand.R_ISO_L, width=hand.R_ISO_W, m=hand.R_ISO_M)
        oan, oap = "oa_rn", "oa_rp"
    else:
        oan = oap = None
    if hand.C_DEC_PF > 0:
        _mim_array(top, "cdn", "refn", "vss", hand.C_DEC_PF)
        _mim_array(top, "cdp", "refp", "vss", hand.C_DEC_PF)
    top.inst("xref", oa, vdd="vdd", vss="vss", inp="rgp", inn="rgn", outp=oan or "refn",
             outn=oap or "refp", vcm="vcm", ibias="ib_ref")

    # ---- DAC: ladder + output buffer -------------------------------------------------------
    top.inst("xdac", dac, vdd="vdd", vss="vss", refp="refp", refn="refn", vcm="vcm", ibias="ib_dac",
             outp="outp", outn="outn", **{b: b for b in bits})
    return top
