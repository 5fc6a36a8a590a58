"""The op-amp's input pair (M1) as a common-centroid cross-coupled quad.

Sizes come from the op-amp's hand analysis (hand.design()["m1"]): each half
(nf fingers) is split into two units of ceil(nf/2) and floor(nf/2) fingers at
the design's finger width; the edge dummies are nf=2 units of the same finger
width and length.  With an odd nf the two units differ by one finger, so the
halves' centroids differ by at most a finger pitch along the row.

Two rows of four units, dummies at both ends, a p-tap guard ring around the
pair and (optionally) a grounded metal3 shield over it:

    row 1:  D  b  a  D        (a, b: the floor(nf/2) units)
    row 0:  D  A  B  D        A = M1 (dn, inp, tail), B = M2 (dp, inn, tail)

so both halves share the centroid.  The matching schematic is :func:`circuit`.

Layout faults (named options, ``faults=(...)``):
  spacing_cut     a metal2 piece 0.07 um from a bus (met2.2 is 0.14): DRC fails
  net_short       the two drain columns bridged in metal1: LVS fails
  net_open        one unit of M1 (row 1) left without its drain contact: LVS fails
  device_missize  one unit of M2 (row 0) at half finger width: LVS property error
  ring_gap        a 1 um piece of the guard ring erased: ring check fails
  no_shield       the metal3 shield left out: shield check fails
  shield_partial  the shield stops short of the lower row's gate buses: shield check fails
"""
from __future__ import annotations

from pathlib import Path

from oxladder.netlist import NFET, Circuit
from oxladder.signoff import magic as M
from oxladder.signoff.place import RowDevice, RowPlan

FAULTS = ("spacing_cut", "net_short", "net_open", "device_missize", "ring_gap", "no_shield",
          "shield_partial")
PORTS = ["dn", "dp", "inp", "inn", "tail", "vss"]


DUMMY_NF = 2


def unit_params(wf, l, nf):
    return {"w": wf, "l": l, "nf": nf, "guard": 0, "topc": 0, "botc": 1}


def design_sizes(inputs=None):
    """(finger width, L, fingers per half) of the op-amp's input device."""
    from . import hand
    m1 = hand.design(inputs).devs["m1"]
    if m1.nf < 2 or m1.m != 1:
        raise ValueError(f"input pair nf={m1.nf} m={m1.m}: the quad needs nf >= 2 and m=1")
    return round(m1.w / m1.nf / 0.005) * 0.005, m1.L, m1.nf


def split(nf):
    if nf < 2:
        raise ValueError(f"the quad needs at least 2 fingers per half, got {nf}")
    return (nf + 1) // 2, nf // 2


def circuit(wf=2.0, l=0.5, nf=4, name="oxpair") -> Circuit:
    """Schematic: each half is one device of nf fingers (two units in the layout);
    the four dummies are one device with every terminal on vss (netgen merges
    parallel devices)."""
    c = Circuit(name, list(PORTS))
    c.nfet("m1", "dn", "inp", "tail", "vss", w=nf * wf, l=l, nf=nf)
    c.nfet("m2", "dp", "inn", "tail", "vss", w=nf * wf, l=l, nf=nf)
    c.nfet("mdum", "vss", "vss", "vss", "vss", w=4 * DUMMY_NF * wf, l=l, nf=4 * DUMMY_NF)
    return c


def layout(outdir: Path, wf=2.0, l=0.5, nf=4, faults=(), name="oxpair") -> dict:
    bad = set(faults) - set(FAULTS)
    if bad:
        raise ValueError(f"unknown layout faults {sorted(bad)}; known {FAULTS}")
    outdir = Path(outdir)
    gen = "sky130_fd_pr__nfet_01v8"
    nhi, nlo = split(nf)
    half_wf = round(wf / 2 / 0.005) * 0.005
    gu, gl, gs, gd = M.probe([(gen, unit_params(wf, l, nhi)), (gen, unit_params(wf, l, nlo)),
                              (gen, unit_params(half_wf, l, nhi)), (gen, unit_params(wf, l, DUMMY_NF))],
                             outdir / "probe")
    miss = "device_missize" in faults

    cell = M.Cell(name)
    plan = RowPlan(cell, x0=0, y0=0)
    A = dict(d="dn", g="inp", s="tail")
    B = dict(d="dp", g="inn", s="tail")
    V = dict(d="vss", g="vss", s="vss")
    y = plan.row([RowDevice("XD0", gd, **V), RowDevice("XA0", gu, **A),
                  RowDevice("XB0", gs if miss else gu, **B), RowDevice("XD1", gd, **V)])
    plan.row([RowDevice("XD2", gd, **V), RowDevice("XB1", gl, **B),
              RowDevice("XA1", gl, open_pins=("d",) if "net_open" in faults else (), **A),
              RowDevice("XD3", gd, **V)], y=y)
    order = ["vss", "tail", "dn", "dp", "inp", "inn"]
    cols = plan.join(order)

    # guard ring: centre-line box 0.8 um outside everything drawn
    x1, y1, x2, y2 = plan.extent
    m = 160
    ring = (x1 - m, y1 - m, x2 + m, y2 + m + 120)
    gaps = []
    if "ring_gap" in faults:
        cx = (ring[0] + ring[2]) // 2
        gaps = [(cx - 100, ring[3] - 60, cx + 100, ring[3] + 60)]
    cell.guard_ring_iu(*ring, gaps=gaps)
    # vss column down onto the ring (li -> metal1 contact on the ring)
    vx, vlo, vhi = cols["vss"]
    cell.paint_iu("metal1", vx - 32, ring[1], vx + 32, vlo)
    cell.mcon_iu(vx, ring[1])
    # ports at the top of each column
    top_y = y2 + 130
    for net in order:
        cx, lo, hi = cols[net]
        cell.paint_iu("metal1", cx - 32, hi, cx + 32, top_y + 32)
        cell.label_iu(net, "metal1", cx - 32, top_y - 32, cx + 32, top_y + 32)
    # grounded metal3 shield over the pair, tied to vss by a via1/via2 stack
    if "no_shield" not in faults:
        cell.via1_iu(vx, top_y)
        cell.via2_iu(vx, top_y)
        ylo = ring[1] + 100
        if "shield_partial" in faults:
            ylo = max(yy for yy, _ in plan.buses["inp"] if yy < y) + 200
        cell.paint_iu("metal3", ring[0] + 100, ylo, ring[2] - 100, top_y + 40)
    if "spacing_cut" in faults:
        # a metal2 piece 0.07 um from the top edge of the lowest gate bus' end
        by = min(y for y, _ in plan.buses["inp"])
        bx = min(x for y, x in plan.buses["inp"] if y == by) - 32
        cell.paint_iu("metal2", bx - 14 - 80, by - 32, bx - 14, by + 48)
    if "net_short" in faults:
        a, b = cols["dn"][0], cols["dp"][0]
        yb = (cols["dn"][2] + top_y) // 2
        cell.paint_iu("metal1", a, yb - 32, b, yb + 32)
    res = cell.build(outdir)
    res.update(name=name, sizes=(wf, l, nf), ring=ring, cell=cell, plan=plan, ports=order)
    return res
