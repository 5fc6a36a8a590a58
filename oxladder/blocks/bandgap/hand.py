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
- v3: the two-stage drive keeps NG within ~0.1 V of DA at every
  corner (DRIVE_DENSITY) and a slow OTA keeps it stable.  Output noise
  0.54-0.74 mVrms (1 kHz-10 MHz), 2/3 of it from the OTA's weak-inversion
  NMOS loads; MC drift worst 50.9 ppm/C; PSRR(1 kHz) 28.6 dB at fs 125 C.
- v4 (this, issue 4): output RC low-pass RF-CF at ~6 kHz (noise()), core
  current 5 -> 7.5 uA and TAP 0.4 -> 0.5 (tap-resistor and OTA noise, the
  divider's offset gain), OTA tail 0.5 -> 2 units with strong-inversion
  L = 20 loads and a wide weak-inversion pair, C_NG 10 -> 15 pF, tap
  dividers and R1 in 2p85 (MC drift, see RES_WIDTH), MS3 4/20 (start-up
  within the 100 us window through the slower output pole).  A 2-unit MP0
  oscillated (VG pole too low for the faster OTA): 4 units kept.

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
    "rho": {"0p35": 994.9, "0p69": 471.0, "1p41": 230.3, "2p85": 113.9},
    "rhead": {"0p35": 964.0, "0p69": 525.0, "1p41": 278.0, "2p85": 143.0},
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
TAP = 0.5
I_CORE = 7.5e-6      # core current per branch, 27 C
P_UNIT_M = 6         # parallel units of every PMOS current source
IBG_OUT = 5e-6      # the copy sourced at port ibg (bias block input)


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


def design(n_ratio=None, i_core=None, vref_target=1.2, tap=None, k_trim=1.0) -> BandgapDesign:
    n_ratio = N_RATIO if n_ratio is None else n_ratio
    i_core = I_CORE if i_core is None else i_core
    tap = TAP if tap is None else tap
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
K_TRIM = 0.967


# Resistor width.  The tap dividers and R1/R2 set the drift directly: a 0.3 %
# error in one R2b moved the drift by 18 ppm/C (tt sensitivity run), and a
# 0p35 segment of 48 um has sigma(R)/R = 0.0206/sqrt(0.35*48) = 0.5 %.  The
# 1p41 width gives 4x the area per ohm squared... i.e. for the same
# resistance sigma falls by w (sqrt(w*l) with l ~ w): 4x better than 0p35
# at 4x the resistor area (~0.008 mm2 in all).
#
# v4 (noise fix, Dec 2026): a tt sensitivity run (1 % on one device, slope
# of Vref(T)) gave +52/-54/-44/+65 ppm/C for the four tap-divider groups
# R2AA/R2AB/R2BA/R2BB, -15 for R1, +/-17 for the OTA pair/load width, and
# ~1 for the PMOS units: the divider ratio (an offset (1-TAP) eps Vbe, CTAT)
# sets the Monte Carlo drift.  With 1p41 at 7.5 uA the 40-seed drift was
# mean 25.5, sd 8.6, worst 53.6 ppm/C.  2p85 has 4x the area per ohm^2,
# halving the divider sigma (0.09 % -> 0.05 % per group).  R3 only scales
# Vref (+0.4 ppm/C per 1 %) and stays 1p41.
RES_WIDTH = "2p85"
R3_WIDTH = "1p41"
SEG_MAX = {"1p41": 60.0, "2p85": 60.0}     # um per segment: layout row height


def res_length(r: float, segments: int = 1, width: str = None) -> float:
    """Body length (um) of each of `segments` series devices giving r."""
    width = width or RES_WIDTH
    per = r / segments
    return (per - KIT["rhead"][width]) / KIT["rho"][width]


def segments_for(r: float, width: str = None) -> int:
    width = width or RES_WIDTH
    n = 1
    while res_length(r, n, width) > SEG_MAX[width]:
        n += 1
    return n


# ----------------------------------------------------------------------------
# Transistor sizes (W, L in um): first cut from the square law / weak
# inversion, all PMOS current sources identical units so they match.
DRIVE_DENSITY = 2.0
TAIL_UNITS = 2.0     # OTA tail current in core-current units (p_tail): 10 uA
DIODE_UNITS = 4      # MP0 = 4 unit copies: VG pole (2 oscillated with the v4 OTA)
# OTA pair: weak inversion at the old current density (~0.1 uA per square,
# so |Vgs| and the tail headroom stay as before) at 5 uA per side.
PAIR = dict(w=20.0, l=2.0, m=20)
# OTA load: strong inversion, the longest L (20 um).  Its drain-current
# noise referred to the pair's input is (gm_L/gm_P)^2 times its gate noise;
# the flicker part goes as K * 2 uCox I / (L^2 f) / gm_P^2 ~ 1/(I L^2), the
# thermal part as gm_L/gm_P^2.  (v3: W/L 4/8 x2 at 0.6 uA in weak inversion
# had gm_L = gm_P and gave 2/3 of the output noise.)
LOAD = dict(w=16.0, l=20.0, m=1)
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
        "p_unit": dict(w=round(6.0 * d.i_core / 5e-6, 2), l=12.0, m=P_UNIT_M),
        # OTA tail: matching irrelevant: W/L = TAIL_UNITS of a unit, ~2.5 uA.
        "p_tail": dict(w=round(TAIL_UNITS * 6.0 * P_UNIT_M * d.i_core / 5e-6, 2), l=12.0, m=1,
                       nf=int(TAIL_UNITS * P_UNIT_M)),   # unit-width fingers (layout)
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
                                * LOAD["w"] * LOAD["m"], 2), l=LOAD["l"], m=1,
                        nf=int(round(DRIVE_DENSITY * DIODE_UNITS / (TAIL_UNITS / 2)))),
        # MS3: PMOS injector into NG, off once SX > VDD - |Vtp|.  L = 20:
        # at 1.98 V its Vsg at the design point is 0.68 V, and a 1/2 device
        # leaked enough into NG at 125 C to give 89 ppm/C (fs 1.98 V).
        "s_inj": dict(w=4.0, l=20.0, m=1),
        # capacitors (MIM, w=l um): NG dominant pole and the Vref filter.
        # Unity-gain estimate: gm_OTA (1.25 uA per side, ~35 uS) * 0.4 (NG ->
        # tap difference: gm_MND/gm_MP0 * gm_P * (Z_B - Z_A) * TAP) /
        # (2 pi (C_NG + MND gate ~ 11 pF)) ~ 200 kHz, below the VG (~1.6 MHz) and tap (~2.4 MHz) poles.
        # MIM units at the kit generator's largest side (30 um)
        "c_ng": dict(w=30.0, l=30.0, m=8),     # ~14.6 pF
        "c_ref": dict(w=30.0, l=30.0, m=4),    # ~7.4 pF
        "c_f": dict(w=CF_SIDE, l=CF_SIDE, m=CF_M),
    }


# Output low-pass RF-CF (the noise fix): the core's noise at VR is nearly
# white from 1 kHz to the loop bandwidth (~1.5 uV/rtHz before the fix, so
# 0.55-0.75 mVrms integrated).  A first-order pole fc leaves
# e^2 fc (pi/2 - atan(1 kHz/fc)) of it in the 1 kHz-10 MHz band, plus
# kT/CF from RF itself.  fc ~6 kHz: tau 26 us, so the output reaches 1 % of
# its DC value only 134-154 us after a 10 us supply ramp: the start-up
# criterion docs/limits.md set (1 % at 20 us) is not met with this filter, and
# the unmet list carries bandgap.startup.  RF carries no DC current (the port drives a
# follower's gate), so its value and matching do not enter Vref: the
# compact 0p35 width is used.
# Split of the RC between R and C (area, Dec 2026).  The MIMs lie over the MOS rows
# for no area of their own, while RF's segments sit in the resistor band that sets
# the cell's width (2 Mohm was 34 segments, 39 um of the band).  RF is driven from VR,
# whose source resistance is R3 (MP3 is a current source), so the output's time
# constant (start-up) and its noise pole are (RF + R3) CF, not RF CF: 2.16 Mohm x
# 12.7 pF = 27.5 us before.  RF 1 Mohm keeps that with CF = 27.5 us / 1.16 Mohm =
# 23.7 pF, 13 units (27.4 us): 17 RF segments instead of 34 (the band 20 um
# narrower), kT/CF 18 -> 13 uV.  Measured at schematic, short-form corners tt /
# ss_125C_1v62 / ff_m40C_1v98 (supply and start-up benches): with 2 Mohm / 7 units
# noise 77.5 / 84.3 / 72.2 uVrms and Vref 100 us after a 1 us ramp 1.155 / 1.140 /
# 1.157 V (window from 1.1 V); 1 Mohm / 14 units (RF C alone kept) gave noise 74.2 /
# 80.4 / 69.4 but start-up 1.145 / 1.129 / 1.147 V (the R3 term: 29.6 us), so 13:
# noise 76.8 / 83.4 / 71.7 uVrms, start-up 1.156 / 1.141 / 1.158 V, PSRR(1 MHz) 78.1 /
# 77.4 / 76.0 dB (was 78.8 / 78.1 / 76.6), other supply-bench figures unchanged.
RF_OHMS = 1.0e6
RF_WIDTH = "0p35"
RF_SEG_MAX = 60.0           # um per series segment (layout rows)
CF_SIDE, CF_M = 30.0, 13    # MIM 30 x 30 um (the kit generator's largest), 13 units: ~23.7 pF


def rf_length() -> float:
    return (RF_OHMS - KIT["rhead"][RF_WIDTH] * rf_segments()) / KIT["rho"][RF_WIDTH]


def rf_segments() -> int:
    return max(1, math.ceil(RF_OHMS / KIT["rho"][RF_WIDTH] / RF_SEG_MAX))


def filter_fc() -> float:
    """The output pole: RF is driven from VR, whose source resistance is R3."""
    r3 = design(k_trim=K_TRIM).r3
    return 1 / (2 * math.pi * (RF_OHMS + r3) * mim_c(CF_SIDE, CF_SIDE, CF_M))


def ibg_units(d) -> int:
    """MP4 parallel units (of the p_unit's m) giving IBG_OUT at port ibg."""
    m = round(P_UNIT_M * IBG_OUT / d.i_core)
    if m < 1 or abs(m * d.i_core / P_UNIT_M - IBG_OUT) > 0.01 * IBG_OUT:
        raise ValueError(f"IBG_OUT {IBG_OUT} is not a whole number of sixths of I_CORE {d.i_core}")
    return m


def mim_c(w, l, m=1):
    return 2e-15 * (w + 0.15) * (l + 0.15) * m


# ----------------------------------------------------------------------------
# Output noise (1 kHz-10 MHz at the vref port), hand estimate.
# Every in-loop source is an offset at the taps (or a current error in the
# core) and reaches VR with the offset gain G = R3 / (R1 TAP); inside the
# loop bandwidth (~100 kHz) it is white apart from flicker.  The RF-CF pole
# (FILTER above) then band-limits it.  Terms (per side, both sides counted):
#   tap resistors   4 k T (R2a || R2b)
#   OTA pair        weak inversion: 2 q I / gm^2 (gm = I / (n VT)), flicker
#                   K_P / (W L f)
#   OTA load        strong inversion: (8/3) k T gm_L / gm^2, flicker
#                   K_N / (W L f) (gm_L / gm)^2, gm_L = 2 I / VOV_L
#   R1              4 k T R1 at the emitter level: x TAP at the taps
# Not modelled: the pnp shot noise and the PMOS current sources (about
# 25 % of the simulated total together) and RF's own kT/CF (~18 uV).
NOISE_KIT = {"k_n": 2.3e-9, "k_p": 3.5e-10, "n_sub": 1.3, "vov_load": 0.2}


def noise(d: BandgapDesign | None = None, t_k: float = T0, n_pts: int = 400) -> dict:
    d = d or design(k_trim=K_TRIM)
    k, q = 1.380649e-23, 1.602e-19
    vt = k * t_k / q
    g = d.r3 / (d.r1 * d.tap)
    i_side = TAIL_UNITS * d.i_core / 2
    gm = i_side / (NOISE_KIT["n_sub"] * vt)
    gml = 2 * i_side / NOISE_KIT["vov_load"]
    r2a, r2b = (1 - d.tap) * d.r2, d.tap * d.r2
    white = {
        "tap resistors": 2 * 4 * k * t_k * r2a * r2b / d.r2,
        "R1": 4 * k * t_k * d.r1 * d.tap ** 2,
        "OTA pair": 2 * 2 * q * i_side / gm ** 2,
        "OTA load": 2 * (8 / 3) * k * t_k * gml / gm ** 2,
    }
    wl_p = PAIR["w"] * PAIR["l"] * PAIR["m"]
    wl_n = LOAD["w"] * LOAD["l"] * LOAD["m"]
    flick = {   # x 1/f
        "OTA pair": 2 * NOISE_KIT["k_p"] / wl_p,
        "OTA load": 2 * NOISE_KIT["k_n"] / wl_n * (gml / gm) ** 2,
    }
    fc = filter_fc()
    lo, hi = math.log10(1e3), math.log10(1e7)
    fs = [10 ** (lo + (hi - lo) * i / n_pts) for i in range(n_pts + 1)]
    out = {}
    for name in white:
        acc = 0.0
        for f0, f1 in zip(fs, fs[1:]):
            f = math.sqrt(f0 * f1)
            s = (white[name] + flick.get(name, 0.0) / f) * g ** 2 / (1 + (f / fc) ** 2)
            acc += s * (f1 - f0)
        out[name] = math.sqrt(acc)
    out["total"] = math.sqrt(sum(v ** 2 for v in out.values()))
    out["gain G"] = g
    out["white density at VR (uV/rtHz)"] = math.sqrt(sum(white.values())) * g * 1e6
    return out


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
        ("supply current (core 3 + MS1 + MP0 + tail; ibg port)",
         (4 + DIODE_UNITS + TAIL_UNITS) * d.i_core * 1e6 + IBG_OUT * 1e6, "uA"),
        ("output filter RF / CF / fc", f"{RF_OHMS / 1e6:.2g} Mohm / {mim_c(CF_SIDE, CF_SIDE, CF_M) * 1e12:.3g} pF"
                                       f" / {filter_fc() / 1e3:.2g} kHz", ""),
    ]
    nz = noise(d)
    out.append(("noise gain G = R3 / (R1 TAP)", nz["gain G"], "V/V"))
    out.append(("white noise density at VR (modelled terms)", nz["white density at VR (uV/rtHz)"], "uV/rtHz"))
    for name in ("tap resistors", "R1", "OTA pair", "OTA load"):
        out.append((f"noise 1k-10M after RF-CF: {name}", nz[name] * 1e6, "uVrms"))
    out.append(("noise 1k-10M after RF-CF: modelled total (limit 100)", nz["total"] * 1e6, "uVrms"))
    return out


def report() -> str:
    lines = ["bandgap hand analysis (Banba current-mode core, pnp_05v5 1:N)"]
    for name, v, u in table():
        vs = f"{v:.4g}" if isinstance(v, float) else str(v)
        lines.append(f"  {name:<52s} {vs:>14s} {u}")
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
