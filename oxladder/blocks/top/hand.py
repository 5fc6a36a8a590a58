"""Hand analysis of the top-level chain: bandgap -> reference buffer -> ladder -> output buffer.

The chain (generator.py):

    bandgap vref (1.2 V, ~240 kohm source: R3 behind a PMOS current)
      -> RC noise filter (R_FILT ~1 Mohm res_high_po_0p35, C_FILT MIM): vbf
      -> follower OTA (nfet pair, PMOS pass device, Miller Cc): vb = vref, low impedance
      -> two unit-resistor strings on vb:
           vcm string  vb -[a u]- vcm -[b u]- vss    vcm = b/(a+b) vb ~ 0.9 V (gates only)
           half string vb -[2 u]- y   -[2 u]- vss    y = vb/2, Thevenin 1 unit
      -> reference amplifier: the project's fully differential op-amp, inverting,
           vb -[ni u]-> inn,  y -[(ni-1) u]-> inp  (the string's 1 u Thevenin makes it ni u),
           Rf = nf units from each reference node to its input (DC feedback), Cf (MIM) from
           each op-amp output to its input (HF feedback), Riso (res_high_po_5p73) from each
           op-amp output to its reference node, C_DEC (MIM) from each reference node to vss;
           refp - refn = (nf/ni) (vb - y) = (nf/ni) vb/2,   CM (refp+refn)/2 = vcm.
      -> DAC ladder + output buffer (oxladder.blocks.dac.generate_buffered), vcm = same tap.
    bias: bandgap ibg -> oxladder.blocks.bias -> iop (20 uA) -> a top mirror: 20 uA into each
    op-amp's ibias pin and the follower tail.

Why this shape:
- vref cannot be loaded (240 kohm): any resistor on it moves Vref and its drift, so a follower
  (gate input) isolates it; every load behind the follower is static (code-independent).
- The ladders draw a code-dependent current from refp/refn (about Vref/2R per ladder, varying
  with the code): refp/refn need a low output impedance, i.e. high loop gain.  The op-amp
  (>= 80 dB) in a loop with beta ~ 0.4 gives milliohms at DC.
- With y = vb/2 the reference amplifier's input common mode equals its output common mode
  (0.9 V for vb = 1.2 V), where the op-amp is characterised.
- The ratio nf/ni of whole unit resistors sets the swing: nf/ni ~ swing/vref.  The realised
  swing is reported; a ratio error is a gain error, not INL.
- The bandgap's own noise (hundreds of uVrms, 1 kHz-10 MHz) would reach the outputs ~1:1 at
  full scale; the RC filter ahead of the follower's gate removes it above ~16 kHz, with
  kT/C_FILT of its own.
- Riso + C_DEC with split feedback: with the op-amp driving refp/refn directly (switch
  capacitance and the ladder's code-dependent load) the reference rang at ~10 MHz and
  oscillated at some codes (tt, Cf 2 and 10 pF: refp 185-220 mV p-p at the end of a code).
  C_DEC holds the references during a code change, Riso keeps it off the op-amp's outputs, Cf
  closes the fast loop at the op-amp's outputs and Rf the DC loop at the reference nodes, so
  the DC output impedance stays ~0 (INL) while the op-amp sees a resistive load at HF.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

VREF_NOM = 1.2          # bandgap design target (oxladder/blocks/bandgap/hand.py vref_target)
VOCM = 0.9
KT = 1.380649e-23 * 300.15
CF_PF = 2.0             # reference-amp Cf per side (MIM): HF feedback from the op-amp outputs
                        # (step-bench sweep, tt: 2 pF settles the reference after a code change;
                        # 5 and 10 pF slow the outer loop and leave > 1 LSB DNL at 400 ns a code)
CF_UNIT_PF = 2.5        # MIM unit (square plate) for the Cf array
R_ISO_L = 6.0           # isolation resistor (res_high_po_5p73, l um, m parallel); 0 = none
R_ISO_W = "5p73"
R_ISO_M = 1
C_DEC_PF = 20.0         # decoupling MIM on refp and on refn to vss
CC_PF = 1.0             # follower Miller cap
MAX_UNITS = 16
# bandgap noise filter ahead of the follower (gate input: no DC error): R in res_high_po_0p35
# segments, C on MIM to vss.  Pole 1/(2 pi R C); its own noise is kT/C.
R_FILT_SEG_L = 100.0    # um per segment (~93 kohm)
R_FILT_SEGS = 11        # ~1.0 Mohm
C_FILT_PF = 10.0

# top bias mirror (per m at I_UNIT); same unit devices as oxladder/blocks/bias
I_UNIT = 5e-6
N_UNIT = dict(w=4.0, l=4.0)
P_UNIT = dict(w=20.0, l=2.0)
M_IOP = 4               # iop = 20 uA into the nfet diode
M_OPAMP = 4             # 20 uA into each op-amp ibias pin
M_TAIL = 2              # follower tail 10 uA

# follower OTA
F_PAIR = dict(w=10.0, l=1.0, m=2)
F_LOAD = dict(w=10.0, l=2.0, m=1)
F_PASS = dict(w=40.0, l=0.5, nf=4, m=1)


@dataclass
class TopDesign:
    swing_target: float
    vref: float
    ni: int                 # Rin units (inn side); inp side is ni-1 plus the half string's 1 u
    nf: int                 # Rf units
    vcm_a: int              # vcm string: a units above, b below
    vcm_b: int
    swing_real: float       # 2 * (refp - refn) at vref
    refp: float
    refn: float
    vcm: float
    cf_pf: float
    f_ref_hz: float         # reference low-pass Rf*Cf
    noise_ref_uv: float     # kT/C-type estimate of the reference's thermal noise at full scale
    r_unit: float


def _ratio(target, lo_den=2, max_units=MAX_UNITS):
    best = None
    for ni in range(lo_den, max_units + 1):
        for nf in range(1, max_units + 1):
            err = abs(nf / ni - target)
            if best is None or err < best[0] - 1e-12:
                best = (err, ni, nf)
    return best[1], best[2]


def design(inputs, vref=VREF_NOM) -> TopDesign:
    from oxladder.blocks.dac import hand as dh
    dd = dh.design(inputs)
    vr_target = inputs.swing_vpp / 2            # refp - refn
    ni, nf = _ratio(vr_target / (vref / 2))
    # vcm string: b/(a+b) ~ VOCM/vref
    best = None
    for n in range(2, MAX_UNITS + 1):
        for b in range(1, n):
            err = abs(b / n * vref - VOCM)
            if best is None or err < best[0] - 1e-12:
                best = (err, n - b, b)
    _, a, b = best
    vcm = b / (a + b) * vref
    vr = nf / ni * vref / 2
    ru = dd.r_unit
    rf = nf * ru
    cf = CF_PF * 1e-12
    f_ref = 1 / (2 * math.pi * rf * cf)
    # each side: Rf and Rin thermal through the one pole: kT/Cf * (1 + G), diff = sqrt(2) x
    g = nf / ni
    noise = math.sqrt(2 * KT / cf * (1 + g)) * 1e6
    return TopDesign(inputs.swing_vpp, vref, ni, nf, a, b, 2 * vr, vcm + vr / 2, vcm - vr / 2, vcm,
                     CF_PF, f_ref, noise, ru)


def report(inputs=None) -> str:
    from oxladder.config import Inputs
    inputs = inputs or Inputs()
    d = design(inputs)
    return "\n".join([
        f"Top-level chain hand analysis (swing target {d.swing_target:g} Vpp, bandgap {d.vref:g} V)",
        f"  reference amp: Rin {d.ni} u, Rf {d.nf} u (unit {d.r_unit:.0f} ohm): gain {d.nf / d.ni:.4f},"
        f" refp {d.refp:.4f} V, refn {d.refn:.4f} V, swing {d.swing_real:.4f} Vpp"
        f" ({(d.swing_real / d.swing_target - 1) * 100:+.2f} % from the input)",
        f"  vcm string {d.vcm_a} u / {d.vcm_b} u: vcm {d.vcm:.4f} V",
        f"  Cf {d.cf_pf:g} pF per side: reference pole {d.f_ref_hz / 1e3:.0f} kHz;"
        f" RC thermal noise ~{d.noise_ref_uv:.0f} uVrms differential at full scale",
        f"  Riso res_high_po_{R_ISO_W} l={R_ISO_L} x{R_ISO_M}, C_DEC {C_DEC_PF:g} pF per reference node;"
        f" bandgap filter {R_FILT_SEGS} x {R_FILT_SEG_L:g} um 0p35 (~{R_FILT_SEGS * R_FILT_SEG_L * 929 / 1e6:.2f} Mohm),"
        f" {C_FILT_PF:g} pF",
        f"  bias mirror: iop {M_IOP * I_UNIT * 1e6:.0f} uA in, {M_OPAMP * I_UNIT * 1e6:.0f} uA to each op-amp,"
        f" follower tail {M_TAIL * I_UNIT * 1e6:.0f} uA",
    ])


if __name__ == "__main__":
    print(report())
