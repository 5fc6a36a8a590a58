"""Bias distribution hand analysis (as code).

Input: the bandgap's core-current copy I_IN (~5 uA, nearly flat over
temperature: I = dVbe/R1 + Vbe/R2 with the res_high_po TC of +560 ppm/K
left, i.e. +/-4.6 % over -40..125 C, and +/-15 % over the resistor
corners), sourced into port ibg.

Output: IOP = K_OP * I_IN = 20 uA sourced into the op-amp's `ibias` pin
(the op-amp sinks it in a diode-connected nfet_01v8, oxladder/blocks/opamp).
The ladder is voltage-mode and the reference is self-biased: they need no
current from here.

Topology: self-biased cascode mirrors (a resistor in the input leg sets
the cascode gate above the mirror gate), NMOS from ibg, PMOS into iop.
Output resistance matters at iop: the op-amp's bias diode voltage moves
with its corner/temperature (0.6-0.9 V) and the supply moves 1.62-1.98 V;
a cascode keeps the copy error from channel-length modulation below 1 %.
Headroom (worst ss -40 C 1.62 V): VDD - Vsg(P, ~1.1 V) - I*RP (0.15 V)
leaves ~0.35 V for the NMOS cascode's drain; the NMOS bottom device sits at
Vds = I*RB + Vgs - Vgs_c ~ 0.2 V.

Tolerance (docs, spec row bias.iref_error, |error| <= 20 % of 20 uA):
resistor corner of I_IN (+/-15 %) + temperature (+/-4.6 %) + mirror
mismatch (sigma ~1 %) + channel-length modulation (<1 %) ~ 17 % worst
corner-stacked; the row is judged at the condition's own corner and
temperature.

The op-amp run from this bias (bench opamp_biased): bandgap ibg -> these
mirrors -> iop -> the op-amp's ibias pin (20 uA into the pin), unity-gain
loop gain by the probe, rows bias.opamp_* with the op-amp's specified limits.
The -5.5 % of delivered current at 125 C (the res_high_po TC of the core
current I ~ 1/R) costs the op-amp ~3 MHz of UGB there (54.3 -> 51.3 MHz at
ss_125C_1v62, measured); the op-amp's Cc carries that margin (opamp hand.py ugb_target).

vcm (0.9 V for the CMFB): derived from the bandgap in the top level
(oxladder/blocks/top: follower on vref + a resistor string), so it is not
duplicated here; the benches drive the op-amp's vcm port from a source.
"""
from __future__ import annotations

I_IN = 5e-6
K_OP = 4                  # IOP = K_OP * I_IN = 20 uA
RB_DROP = 0.2             # V across RB (NMOS cascode gate above mirror gate)
RP_DROP = 0.15            # V across RP (PMOS)
RHO_0P35 = 994.9          # res_high_po_0p35 ohm/um (bandgap hand.py KIT)

# units (W, L um); m multiplies the current
N_UNIT = dict(w=4.0, l=4.0)          # mirror device at I_IN per m
N_CASC = dict(w=4.0, l=1.0)          # cascode, W/L x4 of the unit
P_UNIT = dict(w=20.0, l=2.0)         # at 5 uA per m: W/L 10, |Vgs| ~ 1.0 V
P_CASC = dict(w=20.0, l=0.5)


def design():
    i_op = K_OP * I_IN
    return {
        "i_op": i_op,
        "rb": RB_DROP / I_IN,
        "rp": RP_DROP / i_op,
        "m_n_in": 1, "m_n_out": K_OP, "m_p": K_OP,
    }


def res_len(r: float) -> float:
    return max(1.0, (r - 964.0) / RHO_0P35)


def report() -> str:
    d = design()
    lines = ["bias hand analysis (self-biased cascode mirrors)",
             f"  input current (bandgap ibg)      {I_IN * 1e6:8.2f} uA",
             f"  op-amp reference IOP             {d['i_op'] * 1e6:8.2f} uA (K_OP = {K_OP})",
             f"  RB (NMOS cascode bias)           {d['rb'] / 1e3:8.1f} kohm",
             f"  RP (PMOS cascode bias)           {d['rp'] / 1e3:8.1f} kohm",
             f"  NMOS unit / cascode              {N_UNIT} / {N_CASC}",
             f"  PMOS unit / cascode              {P_UNIT} / {P_CASC}"]
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
