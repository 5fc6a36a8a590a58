"""Hand analysis of the top-level chain: bandgap -> reference drivers -> ladder -> output buffer.

The chain (generator.py):

    bandgap vref (1.2 V, ~240 kohm source)
      -> RC noise filter (R_FILT ~1 Mohm res_high_po_0p35, C_FILT MIM): vbf (gate load only)
      -> refp driver (LDO): nfet-pair OTA, PMOS pass device vdd -> refp, Miller Cc (gate -> refp);
           feedback string refp -[n - t_fb]- fbp -[..]- vss of n unit resistors; fbp = vbf, so
           refp = vref * n / t_fb
      -> the same string gives vcm (tap t_cm: vref t_cm/t_fb ~ 0.9 V, gates only) and the refn
         set point (tap t_n)
      -> refn driver (sink LDO): pfet-pair OTA (input CM ~0.4 V), NMOS pass device refn -> vss,
           Miller Cc; refn follows tap t_n: refn = vref * t_n / t_fb
      -> no decoupling cap on refp / refn (C_DEC_PF: measured unnecessary)
      -> DAC ladder + output buffer (oxladder.blocks.dac.generate_buffered), vcm = the tap.
    bias: bandgap ibg -> oxladder.blocks.bias -> iop (20 uA) -> a top mirror: the DAC op-amp's
    ibias (20 uA) and each driver's OTA tail.

Why this shape (issue 5):
- The previous reference amplifier (the project's FD op-amp, inverting, driving refp/refn through
  Riso) had to put its outputs at refp + Riso drop = 1.44 V.  The op-amp's CS/PMOS-load output
  reaches about vdd - 0.3 V, i.e. 1.32 V at 1.62 V: at ss_125C_1v62 refp collapsed (INL 10.9 LSB)
  and at tt it rang on the switch kicks (settling 260 ns).  A PMOS pass device reaches refp with
  only its Vds (0.22 V at 1.62 V, triode at worst): the drivers work at 1.62 V.
- The ladder current is unipolar: refp always sources (every ladder node lies below refp), refn
  always sinks (every ladder node and the buffer's virtual grounds lie above refn).  So each rail
  needs a one-quadrant driver: PMOS source for refp, NMOS sink for refn.
- One string on refp sets refp (through fbp = vbf), vcm and the refn set point, all as ratios of
  one unit resistor: a ratio error is a gain or CM error, not INL.  refp - refn = vref (t_fb -
  t_n)/t_fb, CM = vref (n + t_n)/(2 t_fb); vcm = vref t_cm/t_fb.
- No follower on the bandgap: the refp OTA's gate is the bandgap's only load.
- Stability (Miller LDO): loop UGB ~ beta gm1/(2 pi Cc) with beta = t_fb/n (refp) or 1 (refn);
  the output pole gm_pass/(2 pi C_out) must sit above about 2 UGB; with no C_DEC, C_out is the
  ladders' and wiring capacitance, so it does.  See design() for figures.
- Settling: a code step changes the ladder current little at full scale (both end codes draw
  about (refp - vcm)/2R from refp); what moves refp/refn is the switch kick (the switch inverters
  are powered from refp/refn).  The loop restores it in a few 1/(2 pi UGB); a C_DEC would
  only shrink the kick, and measured it bought no settling worth its area (C_DEC_PF below).
- Noise: each driver adds its OTA's input noise (times 1/beta) inside its loop bandwidth; the
  string's thermal noise at the taps (unit R_STR_OHM) is kept small by a low-ohm string.

Measured (oxladder run --blocks top --form short, schematic, 2026-12-16; before -> after this
design): INL tt 0.91 -> 0.22, ss_125C_1v62 10.97 -> 0.35, ff_m40C_1v98 1.41 -> 0.16 LSB;
DNL 0.96 -> 0.14, 9.58 -> 0.20, 1.44 -> 0.11 LSB; FS settling 260 -> 134, 278 -> 144,
254 -> 125 ns; noise mid / full scale tt 112 / 152, ss 133 / 182, ff 97 / 130 uVrms (the old
decks' noise figures were taken on a code-independent operating point and are not comparable).
The INL figures now come from a static sweep (1 us a code, settled to < 0.001 LSB); the old ones
from a 400 ns staircase.  ss full-scale noise (182 of 200 uVrms) is the thinnest margin: the
drivers' OTA noise inside their loop bandwidth; a larger Cc (narrower loop) trades it against
settling (144 of 200 ns at ss).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

VREF_NOM = 1.2          # bandgap design target (oxladder/blocks/bandgap/hand.py vref_target)
VOCM = 0.9
KT = 1.380649e-23 * 300.15
MAX_UNITS = 24
CF_UNIT_PF = 1.8        # MIM unit for cap arrays: <= 30 um side (the kit MIM generator draws at most 30 um)
# string unit: res_high_po_1p41, l = 6.27 um: 325 ohm/sq * 6.27/1.41 + ~277 ohm head ~ 1.72 kohm
# (kit-notes: l = 3.135 gives 1.0 kohm).  Low ohms keep the taps' thermal noise down
# (n = 14 units: ~24 kohm, ~58 uA from refp; tap Thevenin <= ~6 kohm, 10 nV/rtHz).
R_STR_W = "1p41"
R_STR_L = 6.27
R_STR_OHM = 325 * R_STR_L / 1.41 + 277
# Decoupling MIM on refp and on refn to vss: none (C_DEC_PF = 0, so no cdn/cdp).  Measured
# (oxladder run --blocks top --form short, schematic, 2026-12-16), FS settling
# tt / ss_125C_1v62 / ff_m40C_1v98 against C_DEC per rail (C_FILT 10 pF): 10 pF 133.3 / 142.7
# / 124.8 ns, 3.6 pF 132.7 / 145.9 / 125.6, 1.8 pF 133.3 / 147.0 / 125.9; with C_FILT 1.8 pF:
# 1.8 pF 133.5 / 147.3 / 126.0, 0 pF 134.4 / 149.2 / 126.5 (limit 200); INL and DNL moved by
# < 0.002 LSB and noise by < 1.5 uVrms between C_DEC values.  Chosen (C_DEC 0, C_FILT 5.4 pF):
# 134.2 / 148.9 / 126.4 ns; noise_fs 150.6 / 178.8 / 130.7 uVrms; INL 0.22 / 0.36 / 0.16 LSB.  The switch kick is
# restored by the drivers' loops (UGB ~ beta gm1 / (2 pi Cc), a few MHz) whatever C_DEC is: 10 pF
# bought 6.5 ns for 2 x 6 MIM units (~0.011 mm2), so it goes.  The refp output pole is then
# gm_pass over the ladders' and wiring capacitance: far above the loop's UGB (design()).
C_DEC_PF = 0.0
CC_P_PF = 3.0           # Miller cap, refp driver (pass gate -> refp): UGB below the output pole
CC_N_PF = 3.0           # Miller cap, refn driver
# bandgap noise filter ahead of the refp OTA's gate (no DC error): R in res_high_po_0p35
# segments, C on MIM to vss.  Pole 1/(2 pi R C); its own noise is kT/C.
R_FILT_SEG_L = 100.0    # um per segment (~93 kohm)
R_FILT_SEGS = 11        # ~1.0 Mohm
# C_FILT from its own kT/C noise: the filter's output noise is sqrt(kT/C) (whatever R), and
# reaches the output at full scale with about the reference gain G_FS = swing / (2 vref)
# (0.83).  Budget FILT_NOISE_UV at the output (1/8 of the 200 uVrms limit, so it adds
# < 2 % in quadrature to the ~180 uVrms rest at ss_125C_1v62): C >= kT G^2 / v^2 = 4.6 pF,
# rounded up to whole CF_UNIT_PF units: 5.4 pF.  Measured (schematic, short form): noise_fs
# at ss_125C_1v62 181.8 (10 pF), 178.8 (5.4 pF), 185.2 uVrms (1.8 pF, kT/C 48 uV); at 1.8 pF
# the ss INL / DNL also rose 0.35 -> 0.37 / 0.20 -> 0.23 LSB.
FILT_NOISE_UV = 25.0


def c_filt_pf(swing_vpp=2.0, vref=None) -> float:
    vref = vref or VREF_NOM
    g = swing_vpp / (2 * vref)
    c = KT * g ** 2 / (FILT_NOISE_UV * 1e-6) ** 2 * 1e12
    return math.ceil(c / CF_UNIT_PF - 1e-9) * CF_UNIT_PF


C_FILT_PF = c_filt_pf()

# top bias mirror (per m at I_UNIT); same unit devices as oxladder/blocks/bias
I_UNIT = 5e-6
N_UNIT = dict(w=4.0, l=4.0)
P_UNIT = dict(w=20.0, l=2.0)
M_IOP = 4               # iop = 20 uA into the nfet diode
M_OPAMP = 4             # 20 uA into the DAC op-amp's ibias pin
M_TAIL = 4              # each driver OTA tail: 20 uA (gm1 ~ 10 uA * 20 /V = 0.2 mS per device)

# refp driver: nfet pair (input CM 1.2 V), pfet mirror load, PMOS pass
# Headroom at the 1.2 V input: the pair stays saturated while vdd - vref >= Vsg(load) - Vgs(pair)
# + Vdsat; a first cut with a 10/2 load (Vsg 1.26 V at tt) left the pair at Vds 0.03 V (triode,
# refp 32 mV high, 7 mV of code-dependent droop, INL 0.59 LSB): so a wide load (Vov ~0.1 V) and a
# wide pair in weak inversion (Vgs ~0.62 V).
P_PAIR = dict(w=40.0, l=1.0, m=2)       # 80 um2 per device: flicker ~ 23 uVrms per device
P_LOAD = dict(w=40.0, l=1.0, m=1)
# pass device: at ss_125C_1v62 refp = 1.4 V leaves Vsd 0.22 V and the OTA output cannot pull the
# gate below its tail (~0.6 V): Vsg <= 1.0 V.  80/0.5 ran out there (refp 1.356 V, 49 mV of
# code-dependent droop, INL 3.3 LSB), so 4x that width
P_PASS = dict(w=160.0, l=0.5, nf=16, m=2)
# refn driver: pfet pair (input CM 0.4 V), nfet mirror load, NMOS pass
N_PAIR = dict(w=40.0, l=1.0, m=2)       # wide: Vsg low, room for the tail at 1.62 V
N_LOAD = dict(w=5.0, l=2.0, m=1)
N_PASS = dict(w=20.0, l=0.5, nf=2, m=1)


@dataclass
class TopDesign:
    swing_target: float
    vref: float
    n: int                  # string units refp -> vss
    t_fb: int               # fbp tap (units from vss)
    t_cm: int               # vcm tap
    t_n: int                # refn set-point tap
    swing_real: float       # 2 * (refp - refn) at vref
    refp: float
    refn: float
    vcm: float
    i_string_ua: float
    ugb_p_mhz: float        # refp loop UGB estimate
    p2_p_mhz: float         # refp output pole gm_pass / C_DEC
    r_unit: float           # string unit (ohm)


def _taps(vref, refp_t, refn_t, vcm_t, max_units=MAX_UNITS):
    best = None
    for n in range(3, max_units + 1):
        for t_fb in range(1, n):
            rp = vref * n / t_fb
            if rp > 1.6:
                continue
            for t_n in range(1, t_fb):
                rn = vref * t_n / t_fb
                for t_cm in range(t_n + 1, n):
                    vc = vref * t_cm / t_fb
                    err = (abs((rp - rn) - (refp_t - refn_t)) / (refp_t - refn_t)
                           + abs(vc - vcm_t) + abs((rp + rn) / 2 - vcm_t) + 1e-4 * n)
                    if best is None or err < best[0] - 1e-12:
                        best = (err, n, t_fb, t_cm, t_n)
    return best[1:]


def design(inputs, vref=VREF_NOM) -> TopDesign:
    vr = inputs.swing_vpp / 2               # refp - refn
    n, t_fb, t_cm, t_n = _taps(vref, VOCM + vr / 2, VOCM - vr / 2, VOCM)
    refp = vref * n / t_fb
    refn = vref * t_n / t_fb
    vcm = vref * t_cm / t_fb
    i_str = refp / (n * R_STR_OHM)
    # refp loop: gm1 at ~10 uA per device, gm/ID ~ 20; beta = t_fb / n
    gm1 = M_TAIL * I_UNIT / 2 * 20
    ugb = t_fb / n * gm1 / (2 * math.pi * CC_P_PF * 1e-12)
    # pass device: string + about (refp - vcm)/(2R) per ladder (two ladders), gm/ID ~ 10
    from oxladder.blocks.dac import hand as dh
    ru = dh.design(inputs).r_unit
    i_pass = i_str + 2 * (refp - VOCM) / (2 * ru)
    p2 = 10 * i_pass / (2 * math.pi * C_DEC_PF * 1e-12) if C_DEC_PF > 0 else math.inf
    return TopDesign(inputs.swing_vpp, vref, n, t_fb, t_cm, t_n, 2 * (refp - refn), refp, refn, vcm,
                     i_str * 1e6, ugb / 1e6, p2 / 1e6, R_STR_OHM)


def report(inputs=None) -> str:
    from oxladder.config import Inputs
    inputs = inputs or Inputs()
    d = design(inputs)
    return "\n".join([
        f"Top-level chain hand analysis (swing target {d.swing_target:g} Vpp, bandgap {d.vref:g} V)",
        f"  reference drivers: string {d.n} u of res_high_po_{R_STR_W} l={R_STR_L} ({d.r_unit:.0f} ohm),"
        f" taps fbp {d.t_fb} / vcm {d.t_cm} / refn {d.t_n} u from vss: refp {d.refp:.4f} V,"
        f" refn {d.refn:.4f} V, vcm {d.vcm:.4f} V, swing {d.swing_real:.4f} Vpp"
        f" ({(d.swing_real / d.swing_target - 1) * 100:+.2f} % from the input); string {d.i_string_ua:.0f} uA",
        f"  refp loop: UGB ~{d.ugb_p_mhz:.1f} MHz (Cc {CC_P_PF:g} pF), "
        + (f"output pole ~{d.p2_p_mhz:.1f} MHz (C_DEC {C_DEC_PF:g} pF per rail)" if C_DEC_PF > 0
           else "no C_DEC (the output pole is gm_pass over the ladders' and wiring capacitance)"),
        f"  bandgap filter {R_FILT_SEGS} x {R_FILT_SEG_L:g} um 0p35 (~{R_FILT_SEGS * R_FILT_SEG_L * 929 / 1e6:.2f} Mohm),"
        f" {C_FILT_PF:g} pF (kT/C {math.sqrt(KT / (C_FILT_PF * 1e-12)) * 1e6:.1f} uVrms,"
        f" {math.sqrt(KT / (C_FILT_PF * 1e-12)) * 1e6 * inputs.swing_vpp / (2 * d.vref):.1f} at the output"
        f" at full scale, budget {FILT_NOISE_UV:g})",
        f"  bias mirror: iop {M_IOP * I_UNIT * 1e6:.0f} uA in, {M_OPAMP * I_UNIT * 1e6:.0f} uA to the DAC op-amp,"
        f" driver OTA tails {M_TAIL * I_UNIT * 1e6:.0f} uA each",
    ])


if __name__ == "__main__":
    print(report())
