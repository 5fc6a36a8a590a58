"""Two-stage fully differential op-amp generator (sizes from hand.design).

Ports: vdd vss inp inn outp outn vcm ibias
  vcm    the 0.9 V output common-mode reference (a port: driven by the bench now, by the
         bias block later; no ideal source inside the block)
  ibias  20 uA reference current flowing INTO the pin (a diode-connected nfet)
outp follows inp (non-inverting), outn follows inn.

Faults (named variants, never hand edits):
  miller_r_short   Rz left out, Cc tied straight to the first-stage output (Rz shorted)
  input_w_double   the inp-side input device drawn at twice its width
  cm_sense_cap_open  the CM sense feed-forward MIMs (csa, csb) left out: the sense pole
                   (100 kohm into the CMFB gate) enters the CM loop; the port-only CMFB
                   stability bench (cmstep) must catch it
Bench variant (not a fault):
  cm_probe         the CMFB sense node (cms) and the CMFB amplifier input (cmi) are split and
                   brought out as two extra ports so the cmloop bench can break the CM loop.
"""
from __future__ import annotations

from oxladder.netlist import Circuit

from . import hand

FAULTS = ("miller_r_short", "input_w_double", "cm_sense_cap_open")
VARIANTS = FAULTS + ("cm_probe",)
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias"]


def subckt_name(faults=()):
    tag = "".join("_" + f for f in sorted(faults))
    return "oxl_opamp" + tag


def generate(inputs=None, faults=()) -> Circuit:
    faults = tuple(faults)
    bad = set(faults) - set(VARIANTS)
    if bad:
        raise ValueError(f"unknown op-amp fault/variant(s): {', '.join(sorted(bad))}")
    D = hand.design(inputs)
    d = D.devs
    probe = "cm_probe" in faults
    ports = PORTS + (["cms", "cmi"] if probe else [])
    c = Circuit(subckt_name(faults), ports)
    cms = "cms"
    cmi = "cmi" if probe else "cms"

    def n(name, dr, g, s, key, w=None, b="vss"):
        x = d[key]
        c.nfet(name, dr, g, s, b, w if w is not None else x.w, x.L, nf=x.nf, m=x.m)

    def p(name, dr, g, s, key, w=None, b="vdd"):
        x = d[key]
        c.pfet(name, dr, g, s, b, w if w is not None else x.w, x.L, nf=x.nf, m=x.m)

    # ---- bias -------------------------------------------------------------
    n("mb0", "ibias", "ibias", "vss", "mb0")
    n("mbn2", "vbp2", "ibias", "vss", "mbn2")          # 20 uA into the vbp2 diode
    p("mbp2", "vbp2", "vbp2", "vdd", "mbp2")
    # 10 uA into the vbpc diode from a composite (two series units, see hand.py)
    n("mbn3s", "vbpc", "ibias", "nb3", "mbn3s")
    n("mbn3", "nb3", "ibias", "vss", "mbn3")
    p("mbpc", "vbpc", "vbpc", "vdd", "mbpc")
    p("mbp3", "vbnc", "vbp2", "vdd", "mbp3")           # 10 uA into the vbnc diode
    # vbnc = VGS(m2 replica) + 10 uA * rx1: the NMOS cascode source x1 sits at the
    # resistor's drop at every corner (see hand.py, vd1)
    n("mbnc", "vbnc", "vbnc", "nx1", "mbnc")
    # drawn as D.rx1_n series segments rx1_0 .. (nets nx1, rx1n1 .., vss): a short chain
    # the layout lays beside the Miller row instead of a ~45 um resistor of its own row
    rnets = ["nx1"] + [f"rx1n{k}" for k in range(1, D.rx1_n)] + ["vss"]
    for k in range(D.rx1_n):
        c.res(f"rx1_{k}", rnets[k], rnets[k + 1], "vss", D.rx1_l, width="0p35")
    # ---- stage 1 -----------------------------------------------------------
    n("mt", "tail", "ibias", "vss", "mt")
    w1 = d["m1"].w
    n("m1a", "x1a", "inp", "tail", "m1", w=2 * w1 if "input_w_double" in faults else w1)
    n("m1b", "x1b", "inn", "tail", "m1")
    n("m2a", "o1a", "vbnc", "x1a", "m2")
    n("m2b", "o1b", "vbnc", "x1b", "m2")
    p("m3a", "o1a", "vbpc", "y1a", "m3")
    p("m3b", "o1b", "vbpc", "y1b", "m3")
    p("m4a", "y1a", "vcmfb", "vdd", "m4")
    p("m4b", "y1b", "vcmfb", "vdd", "m4")
    # ---- stage 2: o1a falls when inp rises -> outp rises -------------------
    n("m5a", "outp", "o1a", "vss", "m5")
    n("m5b", "outn", "o1b", "vss", "m5")
    p("m6a", "outp", "vbp2", "vdd", "m6")
    p("m6b", "outn", "vbp2", "vdd", "m6")
    # ---- RC Miller compensation -------------------------------------------
    for s, o1, out in (("a", "o1a", "outp"), ("b", "o1b", "outn")):
        if "miller_r_short" in faults:
            top = o1
        else:
            top = f"z{s}"
            c.res(f"rz{s}", o1, top, "vss", D.rz_l, width="1p41", m=D.rz_m)
        c.mim(f"cc{s}", top, out, D.cc_wl, D.cc_wl, m=D.cc_m)
    # ---- CMFB: resistive sense, NMOS pair against vcm, diode loads ----------
    # each sense resistor as D.rs_n series segments rs{a,b}_0 .. (nets rs{a,b}1 ..): a short chain
    for s, out in (("a", "outp"), ("b", "outn")):
        nets = [out] + [f"rs{s}{k}" for k in range(1, D.rs_n)] + [cms]
        for k in range(D.rs_n):
            c.res(f"rs{s}_{k}", nets[k], nets[k + 1], "vss", D.rs_l, width="0p35")
    if "cm_sense_cap_open" not in faults:
        # top plate (c0) on the high-impedance sense node, the metal3 bottom plate (c1) and
        # its substrate capacitance on the driven output (see hand.py, CS_SIDE)
        c.mim("csa", cms, "outp", D.cs_wl, D.cs_wl)
        c.mim("csb", cms, "outn", D.cs_wl, D.cs_wl)
    n("mct", "ctail", "ibias", "vss", "mct")
    n("mc1", "vcmfb", cmi, "ctail", "mc1")
    n("mc2", "cd2", "vcm", "ctail", "mc1")
    p("mc3", "vcmfb", "vcmfb", "vdd", "mc3")
    p("mc4", "cd2", "cd2", "vdd", "mc3")
    # anti-latch: a small pull-down on each first-stage output, mirrored from the vcm side of
    # the CMFB pair.  With the outputs (and so, in unity feedback, the inputs) near 0 V the
    # input pair and the CMFB-steered loads are both off; this current then pulls the
    # first-stage outputs down, turns the drivers off and lets the loads lift the outputs.
    p("msp", "nsu", "cd2", "vdd", "msp")
    n("msd", "nsu", "nsu", "vss", "msd")
    n("msna", "o1a", "nsu", "vss", "msn")
    n("msnb", "o1b", "nsu", "vss", "msn")
    return c


def netlist(inputs=None, faults=(), backend=None) -> str:
    from oxladder.netlist import emit
    return emit(generate(inputs, faults), backend)[1]
