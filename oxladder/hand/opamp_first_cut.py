"""Op-amp system-level first cut (square law / small-signal, sympy) and gm/ID sizing.

Two-stage fully differential amplifier, per half circuit:
  stage 1: nfet telescopic cascode (M1 input, M3 n-cascode, M5 p-cascode, M7 p-load),
           tail M0 carries I1 (both sides);
  stage 2: nfet common source M9 with pfet current-source load M11, I2 per side;
  RC Miller compensation Cc (cap_mim_m3_1) + Rz per side; continuous-time CMFB.

Decisions taken here (see docs/limits.md):
  * I1 = 120 uA is the TAIL (60 uA per input device); I2 = 240 uA is PER SIDE.  The
    1.8 mW budget is 1 mA at 1.8 V; 120 + 2 x 240 = 600 uA leaves 400 uA for CMFB, bias and
    the corner/supply/tolerance spread.
  * Design UGB = 1.3 x 50 MHz at tt so that -20 % gm1 (125 C, bias tolerance) still meets 50.

The sympy part derives the relations; numbers come from the ngspice gm/ID tables
(oxladder.gmid) and from the kit's measured gate noise and mismatch (oxladder.hand.kit).
"""
from __future__ import annotations

import math

import sympy as sp

from .. import gmid
from . import kit

K_T = 1.380649e-23 * 300.15
VDD, VOCM = 1.8, 0.9
CL = 2e-12                  # per output (the specification)
C_PAR_OUT = 0.25e-12        # output drain junctions, CMFB sense, Cc bottom plate, wiring
UGB_MIN, PM_MIN = 50e6, 60.0
UGB_DESIGN = 1.3 * UGB_MIN
I1_TAIL = 120e-6
I2_SIDE = 240e-6
I_CMFB = 40e-6              # CMFB amplifier, total
I_BIAS = 40e-6              # op-amp bias branches (cascode bias, mirror references)
SWING_MARGIN = 0.10         # V above Vdsat kept at each output extreme (gain within -6 dB)
BETA_APP = 0.5              # feedback factor in the buffer (inverting, Rf = Rin): settling/noise gain
F_NOISE = 1e6

# (name, role, dev, L um, gm/ID, current A)
DEVICES = [
    ("M1", "input pair (x2)", "nfet", 1.0, 20.0, I1_TAIL / 2),
    ("M3", "n-cascode (x2)", "nfet", 0.5, 14.0, I1_TAIL / 2),
    ("M5", "p-cascode (x2)", "pfet", 1.0, 10.0, I1_TAIL / 2),
    ("M7", "p-load (x2)", "pfet", 2.0, 8.0, I1_TAIL / 2),
    ("M0", "tail", "nfet", 1.0, 10.0, I1_TAIL),
    ("M9", "2nd-stage driver (x2)", "nfet", 0.5, 11.0, I2_SIDE),
    ("M11", "2nd-stage load (x2)", "pfet", 1.0, 8.0, I2_SIDE),
]


def symbolic():
    """The relations, derived once with sympy."""
    gm1, gm2, Cc, C1, C2, Rz, w = sp.symbols("g_m1 g_m2 C_c C_1 C_2 R_z omega", positive=True)
    fu = sp.symbols("f_u", positive=True)
    Cc_expr = gm1 / (2 * sp.pi * fu)                                    # UGB = gm1 / Cc
    p2 = gm2 * Cc / (C1 * C2 + Cc * (C1 + C2))                          # output pole
    z = 1 / (Cc * (Rz - 1 / gm2))                                       # LHP zero for Rz > 1/gm2
    p3 = 1 / (Rz * C1)                                                  # pole made by Rz
    rz_cancel = sp.simplify(sp.solve(sp.Eq(z, gm2 / C2 * Cc / (Cc + C1)), Rz)[0])   # z on p2 (C1 << Cc)
    pm = 180 - (90 + sp.atan(w / p2) * 180 / sp.pi - sp.atan(w / z) * 180 / sp.pi
                + sp.atan(w / p3) * 180 / sp.pi)
    return {"sym": (gm1, gm2, Cc, C1, C2, Rz, w, fu), "Cc": Cc_expr, "p2": p2, "z": z, "p3": p3,
            "rz_cancel": rz_cancel, "pm": pm}


def sizes(corner: str = "tt") -> list[dict]:
    out = []
    for name, role, dev, L, g, i in DEVICES:
        r = gmid.lookup(dev, L, g, corner)
        w = i / r["id_w"]
        region = "weak" if g >= 20 else ("moderate" if g >= 10 else "strong")
        out.append({"name": name, "role": role, "dev": dev, "w": w, "l": L, "id": i, "gm_id": g,
                    "gm": g * i, "gds": g * i / r["gm_gds"], "vdsat": r["vdsat"], "vgs": r["vgs"],
                    "vth": r["vth"], "cgg": r["cgg_w"] * w, "ft": r["ft"], "gm_gds": r["gm_gds"],
                    "region": region + " inversion, saturation"})
    return out


def analyse(corner: str = "tt") -> dict:
    S = symbolic()
    gm1s, gm2s, Ccs, C1s, C2s, Rzs, ws, fus = S["sym"]
    dv = {d["name"]: d for d in sizes(corner)}
    m1, m3, m5, m7, m0, m9, m11 = (dv[k] for k in ("M1", "M3", "M5", "M7", "M0", "M9", "M11"))
    gm1, gm2 = m1["gm"], m9["gm"]
    cc = float(S["Cc"].subs({gm1s: gm1, fus: UGB_DESIGN}))
    c1 = m9["cgg"] + 0.3 * (m3["cgg"] + m5["cgg"])           # 2nd-stage gate + cascode drains (approx.)
    c2 = CL + C_PAR_OUT
    rz = float(S["rz_cancel"].subs({gm2s: gm2, C2s: c2, Ccs: cc, C1s: c1}))
    subs = {gm1s: gm1, gm2s: gm2, Ccs: cc, C1s: c1, C2s: c2, Rzs: rz}
    wu = 2 * math.pi * UGB_DESIGN
    p2 = float(S["p2"].subs(subs))
    p3 = float(S["p3"].subs(subs))
    z = float(S["z"].subs(subs))
    # cascode (M3 source) pole and mirror-free telescopic: only the cascode node adds phase
    p_casc = m3["gm"] / (m1["cgg"] * 0.3 + m3["cgg"])
    pm_core = float(S["pm"].subs({**subs, ws: wu}))
    pm = pm_core - math.degrees(math.atan(wu / p_casc))
    # robustness: Rz -20 % / +20 % (res corner), gm2 -20 % (ss 125 C), UGB at -20 % gm1
    rob = []
    for krz, kg2 in ((0.8, 1.0), (1.2, 1.0), (1.0, 0.8), (0.8, 0.8)):
        s2 = {**subs, Rzs: rz * krz, gm2s: gm2 * kg2}
        rob.append(float(S["pm"].subs({**s2, ws: wu})) - math.degrees(math.atan(wu / p_casc)))
    # gains
    rout_n = (m3["gm"] / m3["gds"]) / m1["gds"]
    rout_p = (m5["gm"] / m5["gds"]) / m7["gds"]
    a1 = gm1 * (rout_n * rout_p / (rout_n + rout_p))
    a2 = gm2 / (m9["gds"] + m11["gds"])
    a_db = 20 * math.log10(a1 * a2)
    # swing per output and differential
    lo, hi = m9["vdsat"] + SWING_MARGIN, VDD - m11["vdsat"] - SWING_MARGIN
    swing = 4 * min(VOCM - lo, hi - VOCM)
    # first-stage headroom (stack at V1 = VGS9)
    vin_cm_min = m1["vgs"] + m0["vdsat"] + 0.05
    v1 = m9["vgs"]
    vs = VOCM - m1["vgs"]                                     # tail node at 0.9 V input CM
    v1_min = vs + m1["vdsat"] + m3["vdsat"] + 0.1
    v1_max = VDD - m7["vdsat"] - m5["vdsat"] - 0.1
    # noise at 1 MHz, input-referred, differential
    kn = kit.flicker_k("nfet")
    kp = kit.flicker_k("pfet")
    gn, gp = kit.gamma("nfet"), kit.gamma("pfet")
    th1 = 4 * K_T * gn / gm1
    fl1 = kn / (m1["w"] * m1["l"] * F_NOISE)
    ratio = m7["gm"] / gm1
    th7 = ratio ** 2 * 4 * K_T * gp / m7["gm"]
    fl7 = ratio ** 2 * kp / (m7["w"] * m7["l"] * F_NOISE)
    parts = {"M1 thermal": 2 * th1, "M1 flicker": 2 * fl1, "M7 thermal": 2 * th7, "M7 flicker": 2 * fl7}
    en = math.sqrt(sum(parts.values()))
    # integrated 1k..10M input noise (thermal + 1/f), output with noise gain 1/beta
    th = 2 * (th1 + th7)
    fl_k = 2 * (fl1 + fl7) * F_NOISE                                       # V^2 at 1 Hz
    vin_int = math.sqrt(th * (10e6 - 1e3) + fl_k * math.log(10e6 / 1e3))
    vout_int = vin_int / BETA_APP
    # power
    i_tot = I1_TAIL + 2 * I2_SIDE + I_CMFB + I_BIAS
    # slew and settling
    sr_side = (I1_TAIL / 2) / cc                  # V/s, per output (one side's load current into Cc)
    sr_diff = 2 * sr_side
    sr_out = I2_SIDE / (c2 + cc)                 # 2nd stage limit, per side
    t_slew = 1.0 / min(sr_side, sr_out)          # 1 V per side full-scale step
    tau = 1 / (2 * math.pi * BETA_APP * UGB_MIN)
    t_settle = t_slew + math.log(512) * tau
    # offset (mismatch), input-referred
    mm = kit.mismatch()
    s_in = math.sqrt(2) * mm["nfet"]["a_vt_mv_um"] / math.sqrt(m1["w"] * m1["l"])
    s_ld = math.sqrt(2) * mm["pfet"]["a_vt_mv_um"] / math.sqrt(m7["w"] * m7["l"])
    s_vos = math.sqrt(s_in ** 2 + (ratio * s_ld) ** 2)
    return {"dev": list(dv.values()), "gm1": gm1, "gm2": gm2, "cc": cc, "c1": c1, "c2": c2, "rz": rz,
            "p2": p2, "p3": p3, "z": z, "p_casc": p_casc, "pm": pm, "pm_robust": rob,
            "a1_db": 20 * math.log10(a1), "a2_db": 20 * math.log10(a2), "a_db": a_db,
            "out_lo": lo, "out_hi": hi, "swing": swing, "vin_cm_min": vin_cm_min, "v1": v1,
            "v1_min": v1_min, "v1_max": v1_max,
            "noise_parts": parts, "en_1mhz": en, "vin_int": vin_int, "vout_int": vout_int,
            "i_tot": i_tot, "power": VDD * i_tot, "power_worst": 1.98 * i_tot * 1.2,
            "sr_side": sr_side, "sr_diff": sr_diff, "sr_out": sr_out, "t_settle": t_settle, "tau": tau,
            "vos_sigma_mv": s_vos, "kn": kn, "kp": kp, "gn": gn, "gp": gp, "sym": S}


def device_table(devs: list[dict]) -> str:
    h = (f"  {'dev':4s} {'role':22s} {'type':5s} {'W um':>8s} {'L um':>5s} {'ID uA':>7s} {'gm/ID':>6s} "
         f"{'gm mS':>7s} {'gm/gds':>7s} {'Vdsat':>6s} {'|VGS|':>6s} {'fT GHz':>7s}  region")
    L = [h]
    for d in devs:
        L.append(f"  {d['name']:4s} {d['role']:22s} {d['dev']:5s} {d['w']:8.2f} {d['l']:5g} {d['id']*1e6:7.1f} "
                 f"{d['gm_id']:6.1f} {d['gm']*1e3:7.3f} {d['gm_gds']:7.0f} {d['vdsat']:6.3f} {d['vgs']:6.3f} "
                 f"{d['ft']/1e9:7.2f}  {d['region']}")
    return "\n".join(L)


def report() -> str:
    a = analyse()
    S = a["sym"]
    L = ["OP-AMP first cut (two-stage FD: telescopic nfet input, CS nfet output, RC Miller; tt 27 C, gm/ID tables)",
         f"  sympy:  Cc = {S['Cc']},  p2 = {S['p2']},  z = {S['z']},  Rz(z on p2) = {S['rz_cancel']}",
         f"  currents: tail I1 = {I1_TAIL*1e6:g} uA ({I1_TAIL/2e-6:g} per side), I2 = {I2_SIDE*1e6:g} uA per side, "
         f"CMFB {I_CMFB*1e6:g} uA, bias {I_BIAS*1e6:g} uA -> {a['i_tot']*1e6:.0f} uA, {a['power']*1e3:.2f} mW at 1.8 V"
         f" ({a['power_worst']*1e3:.2f} mW at 1.98 V with +20 % bias)",
         f"  UGB design {UGB_DESIGN/1e6:.0f} MHz: gm1 = {a['gm1']*1e3:.2f} mS -> Cc = {a['cc']*1e12:.2f} pF "
         f"(cap_mim_m3_1 ~{a['cc']/2e-15:.0f} um2 per side); C1 = {a['c1']*1e15:.0f} fF, C2 = {a['c2']*1e12:.2f} pF",
         f"  gm2 = {a['gm2']*1e3:.2f} mS: p2 = {a['p2']/2/math.pi/1e6:.0f} MHz ({a['p2']/(2*math.pi*UGB_DESIGN):.2f} x UGB), "
         f"Rz = {a['rz']:.0f} ohm -> z = {a['z']/2/math.pi/1e6:.0f} MHz, p3 = {a['p3']/2/math.pi/1e9:.2f} GHz, "
         f"cascode pole {a['p_casc']/2/math.pi/1e9:.2f} GHz",
         f"  PM = {a['pm']:.1f} deg; with Rz -20 % / +20 % / gm2 -20 % / both: "
         + " / ".join(f"{x:.1f}" for x in a["pm_robust"]) + " deg",
         f"  gain: stage 1 {a['a1_db']:.1f} dB + stage 2 {a['a2_db']:.1f} dB = {a['a_db']:.1f} dB (no triode, tt)",
         f"  swing: each output {a['out_lo']:.2f}..{a['out_hi']:.2f} V (Vdsat + {SWING_MARGIN} V) -> "
         f"{a['swing']:.2f} Vpp differential about {VOCM} V",
         f"  stage-1 headroom: V1 = VGS9 = {a['v1']:.2f} V within {a['v1_min']:.2f}..{a['v1_max']:.2f} V; input CM >= {a['vin_cm_min']:.2f} V",
         f"  noise @1 MHz (kit .noise: nfet gamma {a['gn']:.2f}, K {a['kn']:.2e} V2um2; pfet gamma {a['gp']:.2f}, K {a['kp']:.2e}): "
         + ", ".join(f"{k} {math.sqrt(v)*1e9:.2f}" for k, v in a["noise_parts"].items())
         + f" -> {a['en_1mhz']*1e9:.2f} nV/rtHz diff input-referred",
         f"  integrated 1k..10M: {a['vin_int']*1e6:.1f} uVrms at the input, {a['vout_int']*1e6:.1f} uVrms at the output "
         f"(noise gain {1/BETA_APP:g})",
         f"  slew: {a['sr_side']/1e6:.1f} V/us per output ({a['sr_diff']/1e6:.1f} V/us differential), output stage "
         f"{a['sr_out']/1e6:.0f} V/us; FS step slew + ln512 tau ({a['tau']*1e9:.1f} ns at beta {BETA_APP}) = {a['t_settle']*1e9:.0f} ns",
         f"  offset (kit MC A_VT): sigma {a['vos_sigma_mv']:.2f} mV input-referred -> 3 sigma {3*a['vos_sigma_mv']:.2f} mV",
         "  device table (first cut; the op-amp block's hand.py is authoritative):",
         device_table(a["dev"])]
    return "\n".join(L)
