"""R-2R ladder first cut: unit resistor from noise, settling and area; switch budget; matching.

Model: two voltage-mode R-2R ladders (P gets the code, N its complement), each with a 2R
termination to VrefN, N legs of 2R switched to VrefP / VrefN, series R between taps; output
at the MSB tap, differential Vp - Vn.  R = one res_high_po unit, 2R = two units in series
(common-centroid units, dummies at both ends).  Linearity is solved exactly by nodal
analysis (numpy) for random unit errors; INL/DNL are endpoint (held) and best fit (reported).
"""
from __future__ import annotations

import math

import numpy as np

from . import kit

K_T = 1.380649e-23 * 300.15
BITS = 8
SPAN = 1.0                  # V per ladder (VrefP - VrefN); 2 ladders -> 2 Vpp differential
R_UNIT = 11.5e3             # ohm: res_high_po_2p85 l=100 (measured in kit.mismatch)
UNIT_MODEL = "2p85"
RHO = 325.0                 # ohm/sq res_high_po body (kit-notes; 277..370 over corners)
F_LO, F_HI = 1e3, 10e6
C_IN = 1.0e-12              # buffer input + wiring at the ladder tap, F (first-cut allowance)
SEEDS_40 = 40
MISMATCH_SHARE = 0.4         # LSB of the 0.5 LSB left to resistor mismatch (0.1 to switches)


def _g_matrix(r_ser, leg_r, r_term, bits):
    G = np.zeros((bits, bits))
    G[np.arange(bits), np.arange(bits)] += 1 / leg_r
    G[0, 0] += 1 / r_term
    for i in range(bits - 1):
        g = 1 / r_ser[i]
        G[i, i] += g; G[i + 1, i + 1] += g
        G[i, i + 1] -= g; G[i + 1, i] -= g
    return G


def ladder_out(codes: np.ndarray, r_ser: np.ndarray, r_leg: np.ndarray, r_term: float,
               r_on_p: np.ndarray | float = 0.0, r_on_n: np.ndarray | float = 0.0, bits: int = BITS) -> np.ndarray:
    """Output (per unit of span) of one ladder for every code: exact nodal solve.
    r_ser[i] between tap i and i+1 (i = 0..bits-2), r_leg[i] the 2R leg of bit i,
    r_term the termination 2R to VrefN (with its always-on dummy switch folded in).
    Without switch resistance the network is code-independent and the output is the sum of
    per-bit weights (superposition); with it, each code is solved on its own."""
    codes = np.asarray(codes, int)
    bitm = (codes[:, None] >> np.arange(bits)[None, :]) & 1
    r_on_p = np.broadcast_to(np.asarray(r_on_p, float), (bits,))
    r_on_n = np.broadcast_to(np.asarray(r_on_n, float), (bits,))
    if not np.any(r_on_p) and not np.any(r_on_n):
        G = _g_matrix(r_ser, np.asarray(r_leg, float), r_term, bits)
        w = np.linalg.solve(G, np.diag(1 / np.asarray(r_leg, float)))[-1]
        return bitm @ w
    out = np.empty(len(codes))
    for k in range(len(codes)):
        rl = np.asarray(r_leg, float) + np.where(bitm[k] == 1, r_on_p, r_on_n)
        G = _g_matrix(r_ser, rl, r_term, bits)
        out[k] = np.linalg.solve(G, bitm[k] / rl)[-1]
    return out


def inl_dnl(v: np.ndarray) -> dict:
    n = len(v)
    lsb = (v[-1] - v[0]) / (n - 1)
    ideal = v[0] + lsb * np.arange(n)
    inl = (v - ideal) / lsb
    dnl = np.diff(v) / lsb - 1
    c = np.arange(n)
    p = np.polyfit(c, v, 1)
    inl_bf = (v - np.polyval(p, c)) / p[0]
    dnl_bf = np.diff(v) / p[0] - 1
    return {"inl": float(np.max(abs(inl))), "dnl": float(np.max(abs(dnl))),
            "inl_bf": float(np.max(abs(inl_bf))), "dnl_bf": float(np.max(abs(dnl_bf)))}


def diff_out(rng, sigma_u: float, bits: int = BITS, r_on=(0.0, 0.0), sigma_on: float = 0.0) -> np.ndarray:
    codes = np.arange(2 ** bits)
    outs = []
    for comp in (False, True):
        u = lambda *s: 1 + sigma_u * rng.standard_normal(s)
        r_ser = u(bits - 1)
        r_leg = u(bits) + u(bits)
        r_term = float((u(1) + u(1))[0])
        ron_p = r_on[0] * (1 + sigma_on * rng.standard_normal(bits))
        ron_n = r_on[1] * (1 + sigma_on * rng.standard_normal(bits))
        c = (2 ** bits - 1 - codes) if comp else codes
        outs.append(ladder_out(c, r_ser, r_leg, r_term + r_on[1], ron_p, ron_n, bits))
    return outs[0] - outs[1]


def mc_linearity(sigma_u: float, runs: int, seed: int = 1, bits: int = BITS, r_on=(0.0, 0.0)) -> dict:
    rng = np.random.default_rng(seed)
    r = [inl_dnl(diff_out(rng, sigma_u, bits, r_on)) for _ in range(runs)]
    a = {k: np.array([x[k] for x in r]) for k in r[0]}
    worst = np.maximum(a["inl"], a["dnl"])
    return {"sigma_u": sigma_u, "runs": runs, "inl_max": float(a["inl"].max()), "dnl_max": float(a["dnl"].max()),
            "inl_p99": float(np.percentile(a["inl"], 99)), "dnl_p99": float(np.percentile(a["dnl"], 99)),
            "yield": float(np.mean(worst <= MISMATCH_SHARE)), "p_all40": float(np.mean(worst <= MISMATCH_SHARE) ** 40)}


def required_sigma(runs: int = 2000, target_all40: float = 0.9) -> tuple[float, list]:
    """Largest unit sigma for which 40 runs all pass with probability >= target (per-run yield
    >= target**(1/40))."""
    rows = []
    best = None
    for s in (0.001, 0.00125, 0.0015, 0.00175, 0.002, 0.0025, 0.003):  # same seed, scaled
        m = mc_linearity(s, runs)
        rows.append(m)
        if m["p_all40"] >= target_all40:
            best = s
    return best, rows


def switch_err(ron: float, r_unit: float = R_UNIT) -> float:
    """Worst of INL/DNL (LSB) made by an uncompensated switch resistance: nfet (to VrefN) ron,
    pfet (to VrefP) 1.5 ron, termination dummy ron."""
    codes = np.arange(2 ** BITS)
    outs = []
    for comp in (False, True):
        c = (2 ** BITS - 1 - codes) if comp else codes
        outs.append(ladder_out(c, np.full(BITS - 1, r_unit), np.full(BITS, 2 * r_unit), 2 * r_unit + ron,
                               1.5 * ron, ron))
    m = inl_dnl(outs[0] - outs[1])
    return max(m["inl"], m["dnl"])


def switch_budget(r_unit: float = R_UNIT, inl_share: float = 0.1) -> dict:
    """Largest uncompensated switch resistance keeping the switch-made INL/DNL within inl_share
    LSB (bisection).  With legs trimmed by the nominal Ron, this is the budget for what is
    left: Ron's corner/temperature spread and the p/n difference."""
    lo, hi = 0.0, 0.05 * r_unit
    for _ in range(30):
        mid = 0.5 * (lo + hi)
        if switch_err(mid, r_unit) <= inl_share:
            lo = mid
        else:
            hi = mid
    return {"ron_max": lo, "share": inl_share}


def noise(r_unit: float = R_UNIT) -> dict:
    """Ladder thermal noise at the differential output: Thevenin R per ladder, two ladders."""
    bw = F_HI - F_LO
    v = math.sqrt(2 * 4 * K_T * r_unit * bw)
    return {"uvrms": v * 1e6, "density_nv": math.sqrt(2 * 4 * K_T * r_unit) * 1e9}


def report() -> str:
    mm = kit.mismatch()
    unit = next(g for g in mm["res"] if g["model"].endswith(UNIT_MODEL))
    a_r = unit["a_r_pct_um"] / 100               # fraction*um
    s_req, rows = required_sigma()
    area_req = (a_r / s_req) ** 2
    r_u = unit["r_mean"]
    area_u = unit["w"] * unit["l"]
    n_units = 2 * (3 * BITS + 1) + 2 * 4      # two ladders + dummies (2 per ladder row end)
    foot = (unit["w"] + 1.6) * (unit["l"] + 4.0)   # rpm/psdm enclosure, contacts, spacing (first cut)
    sw = switch_budget(r_u)
    nz = noise(r_u)
    tau = r_u * C_IN
    verdict = "meets" if unit["sigma_one"] <= s_req else "MISSES"
    L = [f"R-2R LADDER first cut ({BITS} bit, differential, span {SPAN} V per ladder -> {2*SPAN:g} Vpp diff; "
         f"1 LSB = {2*SPAN/2**BITS*1e3:.2f} mV diff)",
         f"  kit mismatch (ngspice MC, {mm['seeds']} seeds): res_high_po pair sigma "
         + ", ".join(f"{g['model'][12:]} {g['w']:g}x{g['l']:g}: {g['sigma_pair']*100:.2f} % (A_R {g['a_r_pct_um']:.2f} %um)" for g in mm["res"]),
         f"  unit sigma   runs  max|INL|  max|DNL|  p99 INL  p99 DNL  yield/run  P(all 40 within {MISMATCH_SHARE} LSB)   (endpoint; numpy nodal MC)"]
    for m in rows:
        L.append(f"  {m['sigma_u']*100:8.3f} % {m['runs']:5d}  {m['inl_max']:8.3f}  {m['dnl_max']:8.3f}  "
                 f"{m['inl_p99']:7.3f}  {m['dnl_p99']:7.3f}  {m['yield']:9.4f}  {m['p_all40']:.3f}")
    L += [f"  -> unit sigma <= {s_req*100:.3f} % (40 runs within {MISMATCH_SHARE} LSB with P >= 0.9): unit area >= {area_req:.0f} um2 "
          f"at A_R {a_r*100:.2f} %um",
          f"  unit chosen: {unit['model']} l={unit['l']:g} um: R {r_u/1e3:.2f} kohm, area {area_u:.0f} um2, measured sigma "
          f"{unit['sigma_one']*100:.3f} % -> {verdict} the requirement",
          f"  R = 1 unit, 2R = 2 units in series; footprint ~{foot:.0f} um2/unit; {n_units} units (2 ladders + dummies) "
          f"-> {n_units*foot/1e6:.4f} mm2",
          f"  noise: 2 ladders x 4kTR, {F_LO:g}..{F_HI:g} Hz: {nz['density_nv']:.1f} nV/rtHz, {nz['uvrms']:.1f} uVrms diff",
          f"  settling: tap R {r_u/1e3:.2f} kohm x C {C_IN*1e12:g} pF = {tau*1e9:.1f} ns; 0.5 LSB (ln 512 = 6.24 tau) "
          f"= {6.24*tau*1e9:.0f} ns of the 200 ns",
          f"  switches: uncompensated Ron <= {sw['ron_max']:.0f} ohm (nfet; pfet 1.5x) for <= {sw['share']} LSB INL/DNL"
          f" ({sw['ron_max']/(2*r_u)*100:.3f} % of 2R).  Legs trimmed by the nominal Ron leave",
          f"            only its spread: with +-40 % over corners/temperature the nominal Ron may be {sw['ron_max']/0.4:.0f} ohm"
          f" (2R legs = 2R - Ron, series R + Ron/2).",
          f"  reference drive: {SPAN/r_u*1e6:.0f} uA per ladder from VrefP (input resistance R)"]
    b = dac_noise_budget(r_u)
    L += [f"  DAC output noise budget, {F_LO:g}..{F_HI:g} Hz, differential (inverting buffer, Rin = ladder R, Rf = R):",
          f"            op-amp x noise gain 2: {b['opamp']:.1f} uV; ladder + Rf (4 x 4kTR): {b['res']:.1f} uV; "
          f"reference allowance (full-scale code): {b['ref']:.0f} uV -> {b['total']:.1f} uVrms of 200"]
    return "\n".join(L)


def dac_noise_budget(r_u: float = R_UNIT) -> dict:
    from . import opamp_first_cut
    op = opamp_first_cut.analyse()["vout_int"] * 1e6
    res = math.sqrt(4 * 4 * K_T * r_u * (F_HI - F_LO)) * 1e6
    ref = 100.0
    return {"opamp": op, "res": res, "ref": ref, "total": math.sqrt(op ** 2 + res ** 2 + ref ** 2)}


def figures() -> dict:
    mm = kit.mismatch()
    unit = next(g for g in mm["res"] if g["model"].endswith(UNIT_MODEL))
    r_u = unit["r_mean"]
    foot = (unit["w"] + 1.6) * (unit["l"] + 4.0)
    return {"r_unit": r_u, "sigma_unit": unit["sigma_one"], "noise_uv": noise(r_u)["uvrms"],
            "area_mm2": (2 * (3 * BITS + 1) + 8) * foot / 1e6, "tau_ns": r_u * C_IN * 1e9,
            "ron_max": switch_budget(r_u)["ron_max"]}
