"""Area budget of the whole subsystem against the specification's 0.15 mm2 (outline of the top cell).

Active areas come from the other first cuts (op-amp device table, Cc, ladder units, bandgap
resistors and pnps); each block's footprint is its active area times a layout factor
(wells, guard rings, spacing, routing), then a top-level routing factor.

This is the first-milestone budget (0.081 mm2) and stays as it was written; the measured
outlines are in the datasheet's area table (oxladder report, from the sign-off stage).
Where the budget missed (measured on the first top floorplan, 0.248 mm2): the
per-rail reference drivers and their 10 pF decoupling each, the vcm string and the RC
filters (the top's "glue" cell, 0.067 mm2) were not in the first cut at all; the bandgap's
res_high_po chains and MIMs came out ~2x the F factors; the op-amp 0.045 mm2 against ~0.02.
"""
from __future__ import annotations

import math

from . import bandgap, ladder, opamp_first_cut

LIMIT_MM2 = 0.15
F_MOS = 4.0          # MOS active (W*L) -> footprint: diffusion, contacts, fingers, wells, guard rings
F_MIM = 1.6          # MIM plate -> footprint: capm spacing 1.34 um and the m3 keep-out
F_TOP = 1.5          # top-level routing, shields, pins, block spacing
PNP_CELL = 12.0 * 12.0      # um2 per pnp_05v5_W3p40 cell incl. its ring
RHO = 325.0


def budget() -> list[tuple[str, float, str]]:
    a = opamp_first_cut.analyse()
    mos = sum(d["w"] * max(d["l"], 0.5) * (1 if d["name"] == "M0" else 2) for d in a["dev"])
    opamp = mos * F_MOS + 2 * a["cc"] / 2e-15 * F_MIM
    cmfb = 0.25 * mos * F_MOS                       # CMFB amplifier + sense network
    lad = ladder.figures()
    rf = 4 * (lad["area_mm2"] * 1e6 / 58)           # Rf: 2 units per side, same units as the ladder
    f = bandgap.first_cut()
    sq = (f["r1"] + f["r2"]) / RHO                  # squares of res_high_po
    bg_r = max(sq * 1.41 * 1.41, 2 * bandgap.R_AREA) * 2.0
    bg = 25 * PNP_CELL + bg_r + 2 * bandgap.AMP_PAIR_AREA * F_MOS + 400
    bias = 1500.0                                   # mirrors and distribution (first cut)
    rows = [("op-amp (devices x%.0f, 2 Cc)" % F_MOS, opamp, f"MOS W*L {mos:.0f} um2, Cc {a['cc']*1e12:.2f} pF x2"),
            ("CMFB", cmfb, "25 % of the op-amp MOS"),
            ("R-2R ladders (2) + dummies", lad["area_mm2"] * 1e6, f"58 units of {lad['r_unit']/1e3:.1f} kohm"),
            ("feedback resistors Rf", rf, "2 units per side"),
            ("bandgap", bg, f"1:8 pnp (+16 dummies), R1+R2 {(f['r1']+f['r2'])/1e3:.0f} kohm, amp"),
            ("bias distribution", bias, "mirrors")]
    return rows


def report() -> str:
    rows = budget()
    sub = sum(r[1] for r in rows)
    tot = sub * F_TOP / 1e6
    L = ["AREA budget (outline of the top cell; first cut)",
         f"  {'block':32s} {'um2':>9s}  note"]
    for n, v, note in rows:
        L.append(f"  {n:32s} {v:9.0f}  {note}")
    L.append(f"  {'sum of blocks':32s} {sub:9.0f}")
    L.append(f"  x{F_TOP} top-level routing -> {tot:.4f} mm2 of {LIMIT_MM2} mm2 "
             f"({tot/LIMIT_MM2*100:.0f} %), a square of {math.sqrt(tot)*1e3:.0f} um")
    return "\n".join(L)


def total_mm2() -> float:
    return sum(r[1] for r in budget()) * F_TOP / 1e6
