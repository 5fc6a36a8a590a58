"""Bandgap hand analysis (as code): topology choice, core equations, sizes.

Topology: Banba current-mode core with a transistor amplifier.

Why this one (and not the classic Vbe + K*dVbe voltage-mode loop):
- The kit's pfet_01v8 needs |Vgs| ~ 1.0-1.2 V at a few uA (measured, see
  KIT below), and the supply goes down to 1.62 V.  A classic loop puts the
  amplifier inputs at Vbe (0.51-0.82 V over -40..125 C): a PMOS pair would
  need Vbe + 1.1 V + tail ~ 2.0 V, an NMOS pair has no tail headroom at
  125 C (Vbe 0.51 V).  The Banba core has a resistor R2 = R2a + R2b from each
  emitter node to ground, so the amplifier can sense a *tap* of that divider
  at TAP * Vbe (0.2-0.33 V): a PMOS pair fits (tap + Vsg + tail Vsd
  <= 1.62 V).
- Vref = R3 * I is set by a resistor ratio and is not tied to ~1.25 V; the
  core current I = dVbe/R1 + Vbe/R2 is close to temperature independent
  (only the resistor's own TC, +560 ppm/K), which is exactly the current the
  bias distribution wants (a PTAT current would drift +/-25 % over
  -40..125 C and break the bias tolerance).
- An amplifier offset Vos adds Vos*R3/R1 to Vref, a constant: it moves Vref
  but not its drift, so the Monte Carlo drift row is set by matching of the
  resistor ratio and pnp ratio, not by the offset.

Loop: a 5-transistor PMOS-input OTA (output NG) drives an NMOS MND that
sinks the current of a PMOS diode MP0 (DIODE_UNITS unit copies) whose gate
line VG feeds every PMOS source.  NG is the dominant pole (C_NG + MND gate);
VG is low-impedance (1/gm of a 4-unit diode) and sits near 500 kHz; the
taps (R2a||R2b with the pair gates) higher.  The OTA runs at a small tail
(TAIL_UNITS of the core current) so that its gm, and the unity-gain
frequency gm * 0.4 / (2 pi C_NG), stay low (~20-40 kHz).
Sign: NG up -> MND more current -> VG down -> more core current; the Q2
side (R1 in series) rises faster with current than the Q1 side, so NG =
A (TA - TB): the OTA's non-inverting (diode-side) input senses TA.
History (kept because each step was simulated):
- v1 (MP0 one unit, OTA tail 2 units, C_NG 0.8 pF): oscillated in the
  start-up transient, ~5 us relaxation cycle (OTA pole and the heavily
  loaded VG node of similar size).
- v2 (OTA drives VG directly): stable, but VG must span 0.27-1.03 V over
  PVT while the OTA's mirror node sits at ~0.6 V: at 125 C 1.98 V the pair
  ran out of headroom (core error 4.7 mV, drift 110 ppm/C at fs 1.98 V).
- v3 (this): the two-stage drive keeps NG within ~0.1 V of DA at every
  corner (DRIVE_DENSITY) and a slow OTA keeps it stable.

Start-up: MS1 (a unit copy of the core current) feeds the resistor RS on
node SX.  With the core off (or in its slow low-current region) SX is low
and MS3 (PMOS) charges NG: MND turns on and pulls VG down, turning every
PMOS source and the OTA tail on.  Once the core runs, SX = I * RS = 1.3 V
and MS3 is off; NG keeps its charge and the OTA settles it.  Static cost:
one unit current (5 uA) in RS.

The zero state (I = 0, VG = VDD, every other node 0 V) is a valid DC
solution without the start-up leg: every transistor is off, the OTA tail (a
VG copy) is off.  The Banba core also has a degenerate low-current state
(pnps off, both R2 legs at equal current, OTA balanced); the start-up
threshold (0.45-0.8 of the design current, see RS) sits above it.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

# ----------------------------------------------------------------------------
# Kit facts used here (combined lib, tt, measured with ngspice 45 for this
# analysis; numbers also in kit-notes where marked)
KIT = {
    "k_q": 8.617e-5,             # V/K
    "vbe_1u_27c": 0.6796,        # pnp_05v5 W3p40, 1 uA, 27 C (kit-notes 0.680)
    "dvbe_dt": -1.875e-3,        # V/K at constant current (-40..125 C, 2 uA)
    # res_high_po body ohm/um and both heads together (ohm), 27 C, from
    # l = 10 and l = 100/200 um devices
    "rho": {"0p35": 994.9, "0p69": 471.0, "1p41": 230.3},
    "rhead": {"0p35": 964.0, "0p69": 525.0, "1p41": 278.0},
    "res_mm": 0.0206,            # sigma(R)/R = res_mm / sqrt(w*l) (kit models_global)
    "res_tc": 5.6e-4,            # res_high_po, 1/K (fit -40..125 C)
    "vsg_p_5u_wl5": 1.15,        # pfet_01v8 |Vgs| at 5 uA, W/L = 10/2
}

T0 = 300.15


@dataclass
class BandgapDesign:
    n_ratio: int            # Q2 : Q1 emitter ratio (m)
    i_core: float           # A, per branch, 27 C
    vref: float             # V target
    tap: float              # R2b / R2: the amplifier senses tap*Vbe
    k_trim: float           # R2/R1 correction from the tt curvature sweep
    i_q: float = 0.0        # pnp current (PTAT part)
    r1: float = 0.0
    r2: float = 0.0
    r3: float = 0.0
    k: float = 0.0


def vbe(i: float, t_k: float = T0) -> float:
    """Vbe of one W3p40 pnp at current i and temperature t_k (linear TC)."""
    vt = KIT["k_q"] * t_k
    return KIT["vbe_1u_27c"] + KIT["dvbe_dt"] * (t_k - T0) + vt * math.log(i / 1e-6)


# Offset gain.  An OTA offset Vos at the taps moves Vref by
# Vos * R3 / (R1 * TAP); its weak-inversion (beta-mismatch) part is PTAT and
# turns straight into drift (tt sensitivity: pair W +5 % -> -75 mV, +120
# ppm/C with N = 8, TAP = 0.4).  Three levers, all used:
#   N = 24 (dVbe 82 mV instead of 54 mV: R3/R1 falls 1.5x),
#   TAP as high as headroom allows (pair bulk tied to its source removes
#   ~0.15 V of body effect): tap*Vbe(-40 C) + |Vgs| + tail Vsd <= 1.62 V.
#   0.55 and 0.5 left the tail at 0.09-0.11 V (ss -40 C 1.62 V); 0.4 it is.
#   Matching area where it counts: in this kit MOS mismatch is a Vth term
#   (A = 5.86 mV um pfet, 3.36 mV um nfet) and the Monte Carlo showed the
#   PMOS current sources, not the OTA, set the drift spread (p_unit below).
N_RATIO = 24
TAP = 0.4


# Effective slope of the skew offset.  Square-law/weak-inversion estimate:
# n ~ 1.3.  The simulated core (tt sweep with K_TRIM fixed) put Vref 36 mV
# high and the drift slope +0.9 ppm/C per 1 % of K: both say the loop sees
# ~0.6 more in ln N_eff than ln 24, i.e. an effective slope ~3.2 (the skew
# also unbalances the mirror's drain voltages).  The calibrated value is
# used so R1, R2, R3 are computed for the real dVbe.
N_SLOPE = 3.2


def ln_n_eff(n_ratio, tap):
    """dVbe / VT seen by the loop: ln N plus the pair skew's PTAT offset
    n VT ln(PAIR_SKEW), referred from the taps to the emitters (/ tap)."""
    return math.log(n_ratio) + N_SLOPE * math.log(PAIR_SKEW) / tap


def design(n_ratio=N_RATIO, i_core=5e-6, vref_target=1.2, tap=TAP, k_trim=1.0) -> BandgapDesign:
    d = BandgapDesign(n_ratio, i_core, vref_target, tap, k_trim)
    kq = KIT["k_q"]
    dvbe_dt = KIT["dvbe_dt"] + kq          # PTAT-biased emitter
    d.k = -dvbe_dt / (kq * ln_n_eff(n_ratio, tap)) * k_trim
    # I = Iq + Vbe(Iq)/R2, R1 = VT ln N / Iq, R2 = K R1  => I = Iq (1 + Vbe/(K VT lnN))
    vt = kq * T0
    dvbe = vt * ln_n_eff(n_ratio, tap)
    iq = i_core / 2
    for _ in range(50):
        iq = i_core / (1 + vbe(iq) / (d.k * dvbe))
    d.i_q = iq
    d.r1 = dvbe / iq
    d.r2 = d.k * d.r1
    d.r3 = vref_target / i_core
    return d


# Curvature trim: the first-order K above leaves the box drift set by the
# Vbe curvature plus the resistor TC feeding the ratio.  One tt sweep of
# K (bench tempsweep, tt_27C_1v8, Dec 2026) put the flattest box-method drift
# at K_TRIM times the first-order K (tt: 0.975 -> 30.6, 0.983 -> 23.2,
# 0.99 -> 20.9, 1.0 -> 28.8, 1.01 -> 38.0 ppm/C; ~9 ppm/C per 1 % of K);
# the value is kept here, not in the generator, so the sizes stay traceable
# to this file.
K_TRIM = 0.988


# Resistor width.  The tap dividers and R1/R2 set the drift directly: a 0.3 %
# error in one R2b moved the drift by 18 ppm/C (tt sensitivity run), and a
# 0p35 segment of 48 um has sigma(R)/R = 0.0206/sqrt(0.35*48) = 0.5 %.  The
# 1p41 width gives 4x the area per ohm squared... i.e. for the same
# resistance sigma falls by w (sqrt(w*l) with l ~ w): 4x better than 0p35
# at 4x the resistor area (~0.008 mm2 in all).
RES_WIDTH = "1p41"


def res_length(r: float, segments: int = 1) -> float:
    """Body length (um) of each of `segments` series devices giving r."""
    per = r / segments
    return (per - KIT["rhead"][RES_WIDTH]) / KIT["rho"][RES_WIDTH]


def segments_for(r: float, max_len: float = 60.0) -> int:
    n = 1
    while res_length(r, n) > max_len:
        n += 1
    return n


# ----------------------------------------------------------------------------
# Transistor sizes (W, L in um): first cut from the square law / weak
# inversion, all PMOS current sources identical units so they match.
DRIVE_DENSITY = 2.0
TAIL_UNITS = 0.5     # OTA tail current in core-current units (p_tail)
DIODE_UNITS = 4      # MP0 = 4 unit copies: VG pole ~4x higher
PAIR = dict(w=12.0, l=4.0, m=4)
LOAD = dict(w=4.0, l=8.0, m=2)
# Pair skew (MIA : MIB width), kept as a design knob at 1.0.  A skew of
# 1.04-1.08 (a built-in offset towards "more current") does remove the
# Banba core's low-current region, but it was rejected: its offset is not a
# clean PTAT term (Vref +36 mV, drift 48 ppm/C at ff 1.98 V and a 56 ppm/C
# Monte Carlo sample in 16).  The start-up threshold handles that region
# instead (RS below).
PAIR_SKEW = 1.0


# Start-up sense: one unit copy of the core current into RS (0p35, not a
# precision part): SX = I * RS = Vref * RS / R3 = SX_RUN at the design
# current, whatever the resistor corner (RS and R3 track).  MS3 (PMOS, gate
# SX) conducts while SX < VDD - |Vtp|: at the design point its Vsg is
# VDD - 1.3 = 0.32-0.68 V, off at every corner.  It injects into NG, which
# holds its charge: the start-up does not need to out-wait the Banba core's
# slow low-current region (pnps off, I * R2 < Vbe, up to ~0.6 of the design
# current at ss -40 C), where a balanced OTA drifts towards its output level
# with an r_o * C_NG ~ 0.5 ms time constant.
# History, each simulated: a weak NMOS sink as threshold (released at
# ~0.5 uA; tt 1 ms ramp stuck at 0.34 V); RS + inverter + NMOS pulling VG
# (chattered around the threshold, or stalled in the low-current region
# with a weak pull-down: tt 100 us at 0.36 V).
SX_RUN = 1.3


def rs_value(d=None) -> float:
    d = d or design(k_trim=K_TRIM)
    return SX_RUN / d.i_core


def rs_length() -> float:
    """Total body length (um) of RS in 0p35 (heads ignored: ~1 kohm each)."""
    return rs_value() / KIT["rho"]["0p35"]


def sizes(d: BandgapDesign) -> dict:
    return {
        # PMOS unit source.  Mismatch here is the Monte Carlo drift limit:
        # kit sigma(Vth) = 5.86 mV um / sqrt(W L m), and a Vth error between
        # MP1 and MP2 moves the pnp current ratio by dVth * gm/I, whose
        # temperature dependence is drift (a 10/2 x2 unit, sigma 0.93 mV,
        # gave 70-80 ppm/C samples in 8).  6/12 x6 has 432 um2 (sigma 0.28 mV)
        # and W/L = 3 keeps |Vgs| + Vsd,sat of the Vref leg inside 1.62 V.
        "p_unit": dict(w=6.0, l=12.0, m=6),
        # OTA tail: matching irrelevant: W/L = TAIL_UNITS of a unit, ~2.5 uA.
        "p_tail": dict(w=TAIL_UNITS * 6.0 * 6.0, l=12.0, m=1),
        # OTA input pair: wide (weak inversion, bulk at source) so
        # tap*Vbe + |Vgs| + tail Vsd <= 1.62 V.  The kit's MOS mismatch is a
        # Vth term only: 5.86 mV um / sqrt(400 um2) = 0.29 mV, x offset gain
        # R3/(R1*TAP) ~ 12 = 3.5 mV of Vref, mostly constant (no drift).
        # Kept small: its gate capacitance at the taps (R2a||R2b ~ 60 kohm)
        # is the first non-dominant pole (~1 MHz).
        "p_pair": PAIR,
        # OTA NMOS mirror load, weak inversion at 0.5 uA (DA ~ 0.45 V): the
        # pair stays saturated at 125 C.  64 um2: sigma(Vth) 0.42 mV.
        "n_load": LOAD,
        # MND: NG -> VG driver, sinking DIODE_UNITS * I.  W/L is
        # DRIVE_DENSITY times the load's W/L per unit current, so a
        # *balanced* OTA (NG = DA) drives DRIVE_DENSITY x the design current:
        # the Banba core's low-current region (pnps off, TA = TB) is not an
        # equilibrium, and at the operating point NG sits ~n VT ln 2 below
        # DA (OTA output near its balanced level: no headroom problem).
        "n_drive": dict(w=round(DRIVE_DENSITY * (DIODE_UNITS / (TAIL_UNITS / 2))
                                * LOAD["w"] * LOAD["m"] / LOAD["l"] * 2.0, 2), l=2.0, m=1),
        # MS3: PMOS injector into NG, off once SX > VDD - |Vtp|.  L = 20:
        # at 1.98 V its Vsg at the design point is 0.68 V, and a 1/2 device
        # leaked enough into NG at 125 C to give 89 ppm/C (fs 1.98 V).
        "s_inj": dict(w=1.0, l=20.0, m=1),
        # capacitors (MIM, w=l um): NG dominant pole and the Vref filter.
        # Unity-gain estimate: gm_OTA (1.25 uA per side, ~35 uS) * 0.4 (NG ->
        # tap difference: gm_MND/gm_MP0 * gm_P * (Z_B - Z_A) * TAP) /
        # (2 pi (C_NG + MND gate ~ 11 pF)) ~ 200 kHz, below the VG (~1.6 MHz) and tap (~2.4 MHz) poles.
        "c_ng": dict(w=50.0, l=50.0, m=2),     # ~10 pF
        "c_ref": dict(w=30.0, l=30.0, m=4),    # ~7.4 pF
    }


def mim_c(w, l, m=1):
    return 2e-15 * (w + 0.15) * (l + 0.15) * m


def table(d: BandgapDesign | None = None) -> list[tuple]:
    d = d or design(k_trim=K_TRIM)
    s = sizes(d)
    out = [
        ("emitter ratio N", d.n_ratio, ""),
        ("core current I (27 C)", d.i_core * 1e6, "uA"),
        ("pnp current Iq (PTAT)", d.i_q * 1e6, "uA"),
        ("Vbe(Iq) 27 C", vbe(d.i_q), "V"),
        ("dVbe + skew offset = VT ln N_eff (27 C)", KIT["k_q"] * T0 * ln_n_eff(d.n_ratio, d.tap) * 1e3, "mV"),
        ("K = R2/R1", d.k, ""),
        ("R1", d.r1 / 1e3, "kohm"),
        ("R2 = R2a + R2b", d.r2 / 1e3, "kohm"),
        ("tap R2b/R2", d.tap, ""),
        ("R3", d.r3 / 1e3, "kohm"),
        ("Vref = (R3/R2)(Vbe + K dVbe)", d.r3 / d.r2 * (vbe(d.i_q) + d.k * KIT["k_q"] * T0 * ln_n_eff(d.n_ratio, d.tap)), "V"),
        ("amp input CM, -40 C / 125 C", f"{d.tap * vbe(d.i_q * 233.15 / T0, 233.15):.3f} / "
                                        f"{d.tap * vbe(d.i_q * 398.15 / T0, 398.15):.3f}", "V"),
        ("offset gain Vref/Vos = R3/R1", d.r3 / d.r1 / d.tap, "V/V (at the tap)"),
        ("C_NG", mim_c(**s["c_ng"]) * 1e12, "pF"),
        ("C_REF", mim_c(**s["c_ref"]) * 1e12, "pF"),
        ("Vref filter pole R3*C_REF", 1 / (2 * math.pi * d.r3 * mim_c(**s["c_ref"])) / 1e3, "kHz"),
        ("supply current (core 3 + ibg + MP0 + tail + start-up RS)", (5 + DIODE_UNITS + TAIL_UNITS) * d.i_core * 1e6, "uA"),
    ]
    return out


def report() -> str:
    lines = ["bandgap hand analysis (Banba current-mode core, pnp_05v5 1:N)"]
    for name, v, u in table():
        vs = f"{v:.4g}" if isinstance(v, float) else str(v)
        lines.append(f"  {name:<52s} {vs:>14s} {u}")
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
