"""Bandgap first cut: pnp_05v5 emitter ratio, resistor ratio for zero TC, curvature, start-up.

Topology assumed for the first cut (the bandgap designer may choose another and redo this):
a PTAT core (Q1 x1, QN xN, R1 across the Vbe difference, an amplifier forcing equal
emitter voltages) whose current I = VT ln(N) / R1 is mirrored into a third branch
R2 + Q3 (x1): Vref = Vbe3 + (R2 / R1) VT ln(N).

Step 1 (sympy, the kit-notes numbers): Vbe = 0.680 V, dVbe/dT = -1.94 mV/K at 1 uA, 27 C.
Step 2 (check): the same ratio applied to Vbe(T) simulated by ngspice (kit.pnp_vbe, PTAT
current), giving Vref(T), the box-method drift over -40..125 C and the curvature.
"""
from __future__ import annotations

import math

import numpy as np
import sympy as sp

from . import kit

K_Q = 1.380649e-23 / 1.602176634e-19      # V/K
T27 = 300.15
VBE_KIT, DVBE_KIT = 0.680, -1.94e-3       # kit-notes, W3p40 at 1 uA
N_EMIT = 8                                 # 1:8, common centroid 3x3 with Q1 in the centre
I_CORE = 2e-6                              # per branch, A
R_AREA = 200.0                             # um2 per ratio resistor (R1, R2 segments matched)
AMP_PAIR_AREA = 800.0                      # um2 per amplifier input device (pfet)


def first_cut(n: int = N_EMIT) -> dict:
    N, Vbe, dVbe, T, r = sp.symbols("N V_be dV_be T r", positive=True)
    kq = sp.Float(K_Q)
    dvbe_ptat = kq * T * sp.log(N)                  # Delta Vbe
    vref = Vbe + r * dvbe_ptat
    tc = sp.diff(Vbe + dVbe * (T - T27) + r * dvbe_ptat, T)   # linear Vbe(T)
    r_sol = sp.solve(sp.Eq(tc, 0), r)[0]            # r = -dVbe / (k/q ln N)
    subs = {N: n, Vbe: VBE_KIT, dVbe: DVBE_KIT, T: T27}
    ratio = float(r_sol.subs(subs))
    d_vbe = float(dvbe_ptat.subs(subs))
    v = float(vref.subs({**subs, r: ratio}))
    r1 = d_vbe / I_CORE
    return {"n": n, "ratio": ratio, "delta_vbe": d_vbe, "vref": v, "r1": r1, "r2": ratio * r1,
            "expr_ratio": str(r_sol), "expr_vref": str(vref)}


def simulated(n: int = N_EMIT) -> dict:
    """Apply the zero-TC condition to ngspice's Vbe(T) at PTAT current; best ratio by least
    box drift, then Vref at 27 C and drift."""
    d = kit.pnp_vbe(n)
    t = np.array(d["temp"])
    v1, vn = np.array(d["vbe1_ptat"]), np.array(d["vben_ptat"])
    dv = v1 - vn

    def box(r):
        vr = v1 + r * dv
        return (vr.max() - vr.min()) / (np.interp(27, t, vr) * (t[-1] - t[0])) * 1e6

    rs = np.linspace(5, 20, 3001)
    drifts = np.array([box(r) for r in rs])
    rb = float(rs[np.argmin(drifts)])
    vr = v1 + rb * dv
    # zero-TC-at-27C ratio (slope zero at 27 C) for comparison
    i27 = int(np.argmin(abs(t - 27)))
    r0 = -float(np.gradient(v1, t)[i27] / np.gradient(dv, t)[i27])
    return {"ratio_box": rb, "ratio_tc0": r0, "drift_ppm": float(drifts.min()),
            "drift_tc0_ppm": box(r0), "vref27": float(np.interp(27, t, vr)),
            "dvbe27": float(np.interp(27, t, dv)), "vbe27": float(np.interp(27, t, v1)),
            "curv_mv": float((vr.max() - vr.min()) * 1e3)}


def mc_drift_budget(ratio: float, a_r_pct_um: float, r_area_um2: float, avt_mv_um: float,
                    pair_area_um2: float) -> dict:
    """Three-sigma drift from mismatch (ppm/C).  A resistor-ratio error eps adds eps * r * k/q ln N
    (PTAT) to the TC; an emitter-area error delta adds r * k/q * delta; a temperature-flat
    amplifier offset only moves Vref; its own drift, taken as Vos/T, adds r * Vos / T."""
    kq_ln = K_Q * math.log(N_EMIT)
    s_ratio = math.sqrt(2) * a_r_pct_um / 100 / math.sqrt(r_area_um2)
    tc_r = s_ratio * ratio * kq_ln
    tc_q = ratio * K_Q * 0.005                   # 0.5 % emitter mismatch sigma (3x3 centroid)
    vos = math.sqrt(2) * avt_mv_um * 1e-3 / math.sqrt(pair_area_um2)
    tc_os = ratio * vos / T27                    # offset drifting as Vos/T (weak-inversion pair, pessimistic)
    s = math.sqrt(tc_r ** 2 + tc_q ** 2 + tc_os ** 2)
    return {"sigma_ratio": s_ratio, "tc_r": tc_r, "tc_q": tc_q, "vos": vos, "tc_os": tc_os,
            "drift3s_ppm": 3 * s / 1.2 * 1e6, "dvref3s_mv": 3 * math.hypot(ratio * vos, s_ratio * ratio * 0.054) * 1e3}


def report() -> str:
    f = first_cut()
    s = simulated()
    mm = kit.mismatch()
    a_r = mm["res"][-1]["a_r_pct_um"]
    mc = mc_drift_budget(s["ratio_box"], a_r, R_AREA, mm["pfet"]["a_vt_mv_um"], AMP_PAIR_AREA)
    L = ["BANDGAP first cut (pnp_05v5_W3p40, 1:%d, PTAT core, Vref = Vbe + (R2/R1) VT ln N)" % f["n"],
         f"  sympy:     R2/R1 = {f['expr_ratio']} = {f['ratio']:.2f}   (kit-notes Vbe {VBE_KIT} V, {DVBE_KIT*1e3:.2f} mV/K)",
         f"             dVbe = {f['delta_vbe']*1e3:.1f} mV, Vref = {f['vref']:.3f} V",
         f"             core {I_CORE*1e6:g} uA/branch: R1 = {f['r1']/1e3:.1f} kohm, R2 = {f['r2']/1e3:.0f} kohm",
         f"  ngspice Vbe(T) at PTAT current (tt): Vbe27 = {s['vbe27']:.4f} V, dVbe27 = {s['dvbe27']*1e3:.2f} mV",
         f"             R2/R1 zero-TC at 27 C = {s['ratio_tc0']:.2f}  -> box drift {s['drift_tc0_ppm']:.1f} ppm/C",
         f"             R2/R1 least box drift = {s['ratio_box']:.2f}  -> Vref27 {s['vref27']:.4f} V, "
         f"drift {s['drift_ppm']:.1f} ppm/C (curvature {s['curv_mv']:.2f} mV over -40..125 C)",
         f"  mismatch (kit MC: A_R {a_r:.2f} %um, pfet A_VT {mm['pfet']['a_vt_mv_um']:.2f} mVum; R {R_AREA:g} um2, amp pair {AMP_PAIR_AREA:g} um2 each):",
         f"             ratio sigma {mc['sigma_ratio']*100:.2f} %, Vos sigma {mc['vos']*1e3:.2f} mV; TC sigma parts (uV/K): "
         f"R ratio {mc['tc_r']*1e6:.2f}, emitters {mc['tc_q']*1e6:.2f}, offset drift {mc['tc_os']*1e6:.2f}",
         f"             drift 3 sigma from mismatch {mc['drift3s_ppm']:.1f} ppm/C (adds to the {s['drift_ppm']:.1f} ppm/C curvature"
         f" only where the two align); Vref 3 sigma {mc['dvref3s_mv']:.1f} mV",
         "  start-up:  the core has a zero-current state; a start-up leg (a pfet pulled on while the",
         "             core's pfet-mirror gate sits near VDD, switched off by a sense device once the core",
         f"             carries > {I_CORE*1e6/4:g} uA) must leave < 1 % of the core current after start-up; the",
         "             startup bench ramps VDD 0 -> 1.8 V in 10 us at every corner and -40/125 C.",
         ]
    return "\n".join(L)
