"""Hand analysis of the differential voltage-mode R-2R ladder, as code.

Topology (per output, two mirrored ladders P and N):

    refp/refn --[bit switch]--[U][U]--o node i --[U]-- node i+1 ... node N-1 = out
                                      |
    termination: node 0 --[U][U]--[always-on switch]-- refn (P) / refp (N)

One unit resistor U (res_high_po) makes everything: the rung R is one unit,
every 2R leg (and the termination) is two units in series.  Unit = R rather
than unit = 2R (R = two units in parallel): the unit count and the matching
per area are the same (3 units a bit either way), but unit = R halves the
unit's length, keeps every unit in series (no parallel pairs to route) and
puts the larger sigma (one unit) in the rungs whose error reaches the output
attenuated.  A dummy unit sits at each end of each ladder.

P ladder: bit=1 -> leg to refp; termination to refn: outp = refn + code/2^N * Vref.
N ladder: bit=1 -> leg to refn; termination to refp: outn = refp - code/2^N * Vref.
So outp-outn = Vref*(2*code/2^N - 1), full-scale differential swing ~ 2*Vref
(Vref = refp - refn = swing_vpp/2), common mode (refp+refn)/2 = 0.9 V at every code.

Constants come from the kit library (model text) and from ngspice measurements
on this machine; ``measure()`` re-measures them and tests/test_dac.py holds
the table to the measurement.
"""
from __future__ import annotations

import math
import tempfile
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

# ---- res_high_po (combined lib, continuous/models_resistors.spice + models_global.spice)
RSH_BODY = 325.0            # ohm/sq body sheet resistance, tt (sw_sky130_fd_pr__res_high_po_rs)
RHEAD_PS = 345.8312         # head: R = RHEAD_PS / (w + 0.1558) ohm (rhead_ps, one head per device)
L_EXTRA = 0.247             # leff = l + 0.247
A_BODY = 2.060e-2           # body mismatch: sigma(rsh)/rsh = A_BODY / sqrt(weff*leff)   (um)
A_HEAD = 6.300e-2           # head mismatch: sigma/R = A_HEAD / sqrt(weff + 0.1558)       (um^0.5)
RES_W = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}
RES_SPACE = 1.4             # um, unit-to-unit pitch allowance (poly res spacing + implant)
RES_HEAD_LEN = 2.2          # um of head/contact length per end, area only

# ---- switch on-resistance, measured (tt 27 C, L=0.15, |Vgs|=1.4 V, Vds~0):
# build/dac_scratch/ron deck; measure() repeats it.
RON_N_W = 1060.0            # ohm*um  nfet_01v8 to refn=0.4 V, gate at 1.8 V
RON_P_W = 5314.0            # ohm*um  pfet_01v8 to refp=1.4 V, gate at 0 V
L_SW = 0.15

# ---- measured res_high_po pair sigma (tt_mm, 200 seeds, ratio of two units):
# 1p41 l=10: sigma(ratio)=0.966 %; 5p73 l=10: 0.496 %  (unit sigma = ratio / sqrt2)
MEASURED_PAIR = {("1p41", 10.0): 0.966e-2, ("5p73", 10.0): 0.496e-2}

# ---- buffer feedback capacitor across each Rf (cap_mim_m3_1).  Rf*Cf = 2R*Cf ~ 20 ns puts the
# closed-loop pole near 8 MHz: it cancels the feedback-factor pole of Rin || C_in (needs only
# ~0.3 pF) and damps the overshoot the op-amp shows after slewing at beta = 0.5.  The value is
# NOT a closed-form result: it comes from the step bench swept over 0/0.15/0.3/0.5/0.75/0.8/1.0/
# 1.2/1.5 pF (tt, then the short form at 0.8/1.0/1.2), where 1.0 pF is the critically damped
# choice with the shortest settling at every corner (build/dac_scratch/cf.py).
CF_PF = 1.0

KT = 1.380649e-23 * 300.15
VDD = 1.8
VOCM = 0.9

# ---- budgets (fractions of the 0.5 LSB INL/DNL limit)
LIMIT_LSB = 0.5
SWITCH_DNL_LSB = 0.125      # systematic DNL allowed from switch resistance (tt); the uniform-Ron
                            # error is a binary-weight error: DNL = 2 x INL, so DNL sets the size
MC_QUANTILE = 0.999         # random part: 99.9 % of samples inside -> 40/40 with p ~ 0.96
SETTLE_BUDGET_NS = 150.0    # of the 200 ns row for the ladder pole unbuffered into the load (worst case,
                            # no buffer); 50 ns left for the gate drivers and switches
NOISE_BUDGET_UV = 100.0     # half of the 200 uVrms row for the ladder


def unit_r(width: str, l: float) -> float:
    w = RES_W[width]
    return RSH_BODY * (l + L_EXTRA) / w + RHEAD_PS / (w + 0.1558)


def unit_sigma(width: str, l: float) -> float:
    """Relative sigma of one unit resistor (body and head mismatch)."""
    w = RES_W[width]
    rb = RSH_BODY * (l + L_EXTRA) / w
    rh = RHEAD_PS / (w + 0.1558)
    sb = rb * A_BODY / math.sqrt(w * (l + L_EXTRA))
    sh = rh * A_HEAD / math.sqrt(w + 0.1558)
    return math.hypot(sb, sh) / (rb + rh)


# ---------------------------------------------------------------------------
# linear ladder model
def ladder_weights(rung, leg, term):
    """Output = sum_i a_i V_i + a_t V_t for leg voltages V_i (batch over samples).

    rung: (S, N-1), leg: (S, N), term: (S,) resistances.  Returns (S, N) a_i.
    """
    S, N = leg.shape
    G = np.zeros((S, N, N))
    idx = np.arange(N)
    G[:, idx, idx] += 1.0 / leg
    G[:, 0, 0] += 1.0 / term
    for i in range(N - 1):
        g = 1.0 / rung[:, i]
        G[:, i, i] += g
        G[:, i + 1, i + 1] += g
        G[:, i, i + 1] -= g
        G[:, i + 1, i] -= g
    # node voltage from unit injection 1/leg_i at node i: out = e_{N-1}^T G^-1 (g_i)
    Ginv = np.linalg.inv(G)
    return Ginv[:, N - 1, :] / leg


def inl_dnl(v):
    """v: (S, 2^N) output per code. Endpoint INL, DNL (LSB), best-fit INL."""
    n = v.shape[1]
    lsb = (v[:, -1] - v[:, 0]) / (n - 1)
    codes = np.arange(n)
    inl = (v - v[:, :1]) / lsb[:, None] - codes
    dnl = np.diff(v, axis=1) / lsb[:, None] - 1
    # best fit
    x = codes - codes.mean()
    slope = (v * x).sum(1) / (x * x).sum()
    fit = v.mean(1)[:, None] + slope[:, None] * x
    bf = (v - fit) / slope[:, None]
    return np.abs(inl).max(1), np.abs(dnl).max(1), np.abs(bf).max(1)


def diff_output(N, rung_p, leg_p, term_p, rung_n, leg_n, term_n):
    """Differential output (Vref = 1) for every code: outp - outn."""
    ap = ladder_weights(rung_p, leg_p, term_p)
    an = ladder_weights(rung_n, leg_n, term_n)
    codes = np.arange(2 ** N)
    bits = ((codes[:, None] >> np.arange(N)) & 1).astype(float)   # (C, N)
    # P: leg at 1 when bit, else 0 (refn=0): outp = bits . ap
    # N: leg at 0 when bit, else 1: outn = (1-bits) . an + a_term (term to 1)
    outp = bits @ ap.T
    an_t = 1.0 - an.sum(1)          # weight of the termination (weights sum to 1)
    outn = (1 - bits) @ an.T + an_t
    return (outp - outn).T


def mc_quantile(N, sigma_u, samples=2000, seed=1):
    """Quantile (MC_QUANTILE) of the worst |INL| and |DNL| of the differential ladder."""
    rng = np.random.default_rng(seed)
    S = samples

    def units(*shape):
        return 1.0 + sigma_u * rng.standard_normal(shape)

    args = []
    for _ in range(2):
        args += [units(S, N - 1), units(S, N) + units(S, N), units(S) + units(S)]
    v = diff_output(N, *args)
    inl, dnl, _ = inl_dnl(v)
    return float(np.quantile(inl, MC_QUANTILE)), float(np.quantile(dnl, MC_QUANTILE))


def switch_inl(N, ron_frac_p, ron_frac_n, weak_bit=None, weak=1.0):
    """Endpoint INL/DNL (LSB) from switch resistance (fractions of R) on an ideal ladder."""
    one = np.ones((1, N))
    leg_p_on = 2 + ron_frac_p * one
    leg_n_on = 2 + ron_frac_n * one
    if weak_bit is not None:
        leg_p_on = leg_p_on.copy(); leg_n_on = leg_n_on.copy()
        leg_p_on[0, weak_bit] += (weak - 1) * ron_frac_p
        leg_n_on[0, weak_bit] += (weak - 1) * ron_frac_n
    # leg resistance depends on the state; do it code by code (small N only)
    codes = np.arange(2 ** N)
    out = []
    for c in codes:
        b = ((c >> np.arange(N)) & 1).astype(bool)
        # P ladder: bit -> pfet to refp, else nfet to refn; termination nfet
        legp = np.where(b, leg_p_on, leg_n_on)
        # N ladder: bit -> nfet to refn, else pfet to refp; termination pfet
        legn = np.where(b, leg_n_on, leg_p_on)
        ap = ladder_weights(np.ones((1, N - 1)), legp, np.array([2 + ron_frac_n]))[0]
        an = ladder_weights(np.ones((1, N - 1)), legn, np.array([2 + ron_frac_p]))[0]
        outp = (b * ap).sum()
        outn = ((~b) * an).sum() + (1 - an.sum())
        out.append(outp - outn)
    inl, dnl, bf = inl_dnl(np.array(out)[None, :])
    return float(inl[0]), float(dnl[0])


# ---------------------------------------------------------------------------
@dataclass
class Design:
    resolution: int
    swing_vpp: float
    vref: float
    refp: float
    refn: float
    lsb_mv: float                 # differential LSB
    sigma_target: float           # unit resistor relative sigma needed
    mc_inl_per_sigma: float       # LSB of worst INL at the quantile per 1 % unit sigma
    mc_dnl_per_sigma: float
    res_width: str
    res_l: float
    r_unit: float
    sigma_unit: float
    units_total: int
    res_area_um2: float
    ron_n: float
    ron_p: float
    wn_sw: float
    wp_sw: float
    nf_n: int
    nf_p: int
    wn_drv: float
    wp_drv: float
    switch_inl_lsb: float
    switch_dnl_lsb: float
    switch_4x_inl_lsb: float
    tau_ns: float
    settle_ns: float
    noise_uv: float
    iref_ua: float
    candidates: list
    cf_pf: float = 0.0


def mim_side(c_pf):
    """Square cap_mim_m3_1 side (um) for c_pf: C = 2 fF/um2 (w+0.15)^2 (kit-notes)."""
    return round(math.sqrt(c_pf * 1e3 / 2.0) - 0.15, 2)


def _settle(N, r, c):
    tau = r * c
    return tau, tau * (N + 1) * math.log(2)


def _noise_uv(r, c, f1=1e3, f2=10e6):
    fp = 1 / (2 * math.pi * r * c)
    per = 4 * KT * r * fp * (math.atan(f2 / fp) - math.atan(f1 / fp))
    return math.sqrt(2 * per) * 1e6        # differential: two independent ladders


def design(inputs) -> Design:
    N = inputs.resolution
    vref = inputs.swing_vpp / 2
    refp, refn = VOCM + vref / 2, VOCM - vref / 2
    cl = inputs.load_pf * 1e-12
    # random budget: what remains of 0.5 LSB after the switch share
    q_inl, q_dnl = mc_quantile(N, 0.01, samples=2000 if N <= 10 else 400)
    # switch share: DNL (2x INL for a weight error) sized to SWITCH_DNL_LSB, INL to half of it
    sigma_target = min((LIMIT_LSB - SWITCH_DNL_LSB) / q_dnl,
                       (LIMIT_LSB - SWITCH_DNL_LSB / 2) / q_inl) * 0.01
    units_ladder = (N - 1) + 2 * N + 2 + 2            # rungs, legs, termination, 2 dummies
    units_total = 2 * units_ladder
    cands = []
    for wname, w in RES_W.items():
        if w < 1.0:
            continue          # head mismatch of the narrow widths dominates; never competitive
        # smallest l (0.1 um grid) reaching sigma_target
        lo, hi = 0.5, 20000.0
        if unit_sigma(wname, hi) > sigma_target:
            continue
        while hi - lo > 0.05:
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if unit_sigma(wname, mid) > sigma_target else (lo, mid)
        l = math.ceil(hi * 10) / 10
        r = unit_r(wname, l)
        tau, ts = _settle(N, r, cl)
        area = units_total * (w + RES_SPACE) * (l + 2 * RES_HEAD_LEN)
        cands.append(dict(width=wname, l=l, r=r, sigma=unit_sigma(wname, l), area=area,
                          tau_ns=tau * 1e9, settle_ns=ts * 1e9, noise_uv=_noise_uv(r, cl),
                          iref_ua=vref / (2 * r) * 1e6))
    ok = [c for c in cands if c["settle_ns"] <= SETTLE_BUDGET_NS and c["noise_uv"] <= NOISE_BUDGET_UV]
    pool = ok or cands
    amin = min(c["area"] for c in pool)
    # within 10 % of the least area, take the highest R: least reference current,
    # smallest switches
    best = max((c for c in pool if c["area"] <= 1.1 * amin), key=lambda c: c["r"])
    r = best["r"]
    # switches: uniform Ron gives a bow; INL grows ~linearly with Ron/R
    dnl_per = switch_inl(N, 1e-3, 1e-3)[1] / 1e-3 if N <= 10 else 41.5 * 2 ** (N - 8)
    ron = SWITCH_DNL_LSB / dnl_per * r
    wn = RON_N_W / ron
    wp = RON_P_W / ron                 # equal Ron both ways: no code-dependent Ron
    nf_n = max(1, math.ceil(wn / 5.0))
    nf_p = max(1, math.ceil(wp / 5.0))
    wn = round(round(wn / nf_n, 2) * nf_n, 4)      # whole per-finger widths (0.01 um grid)
    wp = round(round(wp / nf_p, 2) * nf_p, 4)
    s_inl, s_dnl = switch_inl(N, ron / r, ron / r) if N <= 10 else (float("nan"), float("nan"))
    s4 = switch_inl(N, ron / r, ron / r, weak_bit=N - 1, weak=4.0)[0] if N <= 10 else float("nan")
    # gate drivers: P ladder gates = N*(wn+wp) of gate; drive in ~1 ns
    cg = (wn + wp) * L_SW * 8e-15           # ~8 fF/um2 gate cap, F
    wn_drv = max(1.0, round(cg / 0.5e-9 * RON_N_W * 2, 1))   # drive R*C ~ 0.5 ns
    wp_drv = round(wn_drv * RON_P_W / RON_N_W / 2, 1)        # pull-up ~ half as strong
    return Design(N, inputs.swing_vpp, vref, refp, refn, 2 * vref / 2 ** N * 1e3,
                  sigma_target, q_inl, q_dnl, best["width"], best["l"], r, best["sigma"],
                  units_total, best["area"], ron, ron, wn, wp, nf_n, nf_p, wn_drv, wp_drv,
                  s_inl, s_dnl, s4, best["tau_ns"], best["settle_ns"], best["noise_uv"], best["iref_ua"],
                  cands, CF_PF)


def report(inputs=None) -> str:
    from oxladder.config import Inputs
    inputs = inputs or Inputs()
    d = design(inputs)
    out = [f"DAC hand analysis: {d.resolution}-bit differential R-2R, swing {d.swing_vpp:g} Vpp "
           f"(refp {d.refp:.3f} V, refn {d.refn:.3f} V), LSB {d.lsb_mv:.3f} mV differential",
           f"  MC of the linear ladder (2000 samples): worst INL/DNL at the {MC_QUANTILE:.1%} quantile per 1 % unit sigma:"
           f" {d.mc_inl_per_sigma:.2f} / {d.mc_dnl_per_sigma:.2f} LSB",
           f"  unit sigma target (DNL {LIMIT_LSB} - {SWITCH_DNL_LSB} LSB switch share): {d.sigma_target:.4%}",
           "  candidates (unit = R, 2R = 2 units in series):",
           "    width     l/um    R/ohm   sigma    area/um2  tau/ns settle/ns noise/uV Iref/uA"]
    for c in d.candidates:
        mark = " <=" if c["width"] == d.res_width else ""
        out.append(f"    {c['width']:6s} {c['l']:8.1f} {c['r']:8.0f} {c['sigma']:7.3%} {c['area']:9.0f}"
                   f" {c['tau_ns']:7.1f} {c['settle_ns']:8.1f} {c['noise_uv']:8.1f} {c['iref_ua']:7.1f}{mark}")
    out += [f"  chosen unit: res_high_po_{d.res_width} l={d.res_l} um, R={d.r_unit:.0f} ohm, sigma {d.sigma_unit:.3%},"
            f" {d.units_total} units, ~{d.res_area_um2:.0f} um2",
            f"  settle (unbuffered into {inputs.load_pf:g} pF, (N+1) ln2 tau): tau {d.tau_ns:.1f} ns -> {d.settle_ns:.1f} ns",
            f"  ladder noise 1 kHz-10 MHz (differential): {d.noise_uv:.1f} uVrms",
            f"  reference current (per ladder, ~Vref/2R): {d.iref_ua:.0f} uA",
            f"  switches: Ron target {d.ron_n:.1f} ohm (DNL {SWITCH_DNL_LSB} LSB): nfet W={d.wn_sw:.2f} nf={d.nf_n},"
            f" pfet W={d.wp_sw:.2f} nf={d.nf_p}, L={L_SW}",
            f"  switch INL/DNL (ideal R): {d.switch_inl_lsb:.3f}/{d.switch_dnl_lsb:.3f} LSB; MSB switch 4x weak: {d.switch_4x_inl_lsb:.3f} LSB",
            f"  gate drivers: nfet W={d.wn_drv} pfet W={d.wp_drv} L={L_SW}",
            f"  buffer: inverting, Rin = 1 unit + ladder R = 2R, Rf = 2 units = 2R (|gain| 1),"
            f" Cf = {d.cf_pf} pF MIM ({mim_side(d.cf_pf)} um square): Rf*Cf = {2 * d.r_unit * d.cf_pf * 1e-3:.1f} ns"]
    return "\n".join(out)


# ---------------------------------------------------------------------------
PAIR_DECK = """* res_high_po pair mismatch, single library load
{lib}
.temp 27
i1 0 a 100u
i2 0 b 100u
xr1 a 0 0 sky130_fd_pr__res_high_po_{w} l={l}
xr2 b 0 0 sky130_fd_pr__res_high_po_{w} l={l}
.control
let n = {n}
let r12 = vector(n)
let run = 0
while run < n
  let sd = run + 1
  setseed $&sd
  mc_source
  op
  let tmp = v(a)/v(b)
  setplot const
  let r12[run] = op1.tmp
  destroy op1
  let run = run + 1
end
let m12 = mean(r12)
let s12 = sqrt(mean((r12-m12)^2))
echo RESULT sigma $&s12
.endc
.end
"""

RON_DECK = """* switch on-resistance per um of width, tt, L=0.15, |Vgs| = 1.4 V, 10 uA
{lib}
.temp 27
vrn rn 0 0.4
vrp rp 0 1.4
vg g 0 1.8
in rn dn 10u
ip dp rp 10u
xn dn g rn 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1
xp dp 0 rp g sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1
.control
op
let ronn = (v(dn)-v(rn))/10u*10
let ronp = (v(rp)-v(dp))/10u*10
echo RESULT ronn $&ronn
echo RESULT ronp $&ronp
.endc
.end
"""


def _ngspice(text, name):
    from oxladder.runner import parse_results, run_ngspice
    with tempfile.TemporaryDirectory() as td:
        (Path(td) / "d.spice").write_text(text)
        p = run_ngspice("d.spice", Path(td), dict(block="dac", bench=name, stage="hand", cond="tt"))
    return parse_results(p.stdout)


def measure(width="1p41", l=10.0, n=200):
    """Re-measure the pair sigma (tt_mm, n seeds, one load) and the switch Ron (tt) in ngspice."""
    from oxladder.runner import lib_line
    r = _ngspice(PAIR_DECK.format(lib=lib_line("tt_mm"), w=width, l=l, n=n), "pair_mismatch")
    q = _ngspice(RON_DECK.format(lib=lib_line("tt")), "switch_ron")
    return {"sigma_pair": r["sigma"][0], "ron_n_w": q["ronn"][0], "ron_p_w": q["ronp"][0]}


if __name__ == "__main__":
    print(report())
