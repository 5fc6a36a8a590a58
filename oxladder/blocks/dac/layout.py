"""The differential R-2R ladder laid out by the tool (Magic Tcl through oxladder.signoff).

Every device comes from the generator's Circuit (generator.generate), flattened:
the bit-switch and code-inverter subcircuits become plain devices named
``<instance>_<device>``; LVS runs against that flattened Circuit plus one
layout-only dummy unit (see below).

Floorplan, bottom to top, every row centred on x = 0:

  inverter nfets | switch nfets swpt swnt swp0 swn0 ... swp7 swn7 | inverter pfets
                  one row (RowPlan: metal2 buses, metal1 columns; the switch gates are
                  the inverters' outputs, so one set of gate buses serves both)
  switch pfets    P-ladder row, then N-ladder row     (chain order, LSB end left)
  metal3 channels (switch output -> its leg): channels whose spans are apart share a height
  p-tap guard ring round
    bottom metal2 strap tracks
    resistor row   D D | 25 P and 25 N units interleaved around Dc | D D   (55 units)
    top metal2 strap tracks
  a grounded metal3 shield over the whole ring interior and over the outputs' way out

Area (2026-12-16: 211.9 x 231.7 um -> 197.4 x 165.2 um, 0.0491 -> 0.0326 mm2): each leg net
is local to one device of its switch row, so all leg buses of a row share one height; the
channels are interval-coloured (5 heights for 18 nets); buses 0.46 um apart (0.06 more beside
the via2-padded leg and reference buses); the inverter outputs and refp/refn join on columns
left and right of the rows, under the ring's span, and only the ports' columns pass the ring
(0.75 um apart: the routed top's metal2 drops need that, PIN_PITCH).

Chain order.  Each ladder's units run t1 t0 b0 a0 r0 b1 a1 r1 ... b7 a7 (chain()):
every node's units are within two places of each other and joined by short 1 um
metal2 straps on wide metal1 stubs; a rung's upper node comes back down over
its own body on a 2.7 um metal2 return.  All switch ends are at the bottom.

Common centroid.  Unit k of the P chain and unit k of the N chain form pair k;
the pairs alternate PN / NP (ABBA), the middle pair is split by the centre dummy
Dc and one pair after it repeats its neighbour's order, so both ladders' units sum
to the same position (centroid_order()).  Two generator dummies sit at each end;
Dc (all pins on vss) is the only layout addition.

Routing of the currents that set INL/DNL.
- Leg nets (switch output -> 2R leg): each switch's drain bus is local to its
  device, a via stack takes it to a metal4 trunk, the trunk to the net's metal3
  channel, the channel to a landing under the leg's stub (a few ohms, equal per leg).
- References: refp/refn reach the switch sources through a metal3 plate over each
  switch row (via2 to the row's source bus at every free strip, the two refp
  plates tied by metal4 straps), and each port is a metal5 strap from a via stack on
  its plate straight up to the top edge (_ref_pins).  A long shared metal2 bus +
  metal1 column here is a code-dependent common resistance, which by itself costs
  about 3 LSB of INL on this ladder.
- Pins: every port is on the top edge (the top level's router meets them there):
  metal1 column ends, the references' metal5 straps; outp/outn leave the ring on
  their own bottom tracks to columns of their own, under a metal3 shield piece.

Layout faults (named options):
  leg_2r_open  the P-ladder MSB 2R leg (rpleg7b) left unconnected at its outp end: LVS fails,
               and the extracted netlist fails DNL
  spacing_cut  a metal2 piece 0.07 um from a bus end (met2.2 0.14): DRC fails
  no_shield    the metal3 shield left out: shield check fails
  ring_gap     a 1 um piece of the resistor row's guard ring erased: ring check fails
"""
from __future__ import annotations

import copy
from pathlib import Path

from oxladder.netlist import Circuit
from oxladder.signoff import magic as M
from oxladder.signoff.place import BUS_W, RowDevice, RowPlan, check_faults

from . import generator, hand

FAULTS = ("leg_2r_open", "spacing_cut", "no_shield", "ring_gap")
NGEN = "sky130_fd_pr__nfet_01v8"
PGEN = "sky130_fd_pr__pfet_01v8"
GRID = 0.005
CENTRE_DUMMY = "rcdum"
INV_NP_GAP = 300         # 1.5 um between the inverter row's last nfet and first pfet


def _g(x):
    return round(round(x / GRID) * GRID, 4)


def flatten(c: Circuit, name: str | None = None) -> Circuit:
    """The Circuit with every instance replaced by its devices (one level deep
    is all the generator uses; deeper hierarchy is flattened recursively)."""
    out = Circuit(name or c.name, list(c.ports))
    out.devices = [copy.deepcopy(d) for d in c.devices]
    for ins in c.instances:
        sub = flatten(ins.circuit)
        for d in sub.devices:
            nd = copy.deepcopy(d)
            nd.name = f"{ins.name}_{d.name}"
            nd.pins = [(p, ins.conns[n] if n in ins.conns else f"{ins.name}_{n}") for p, n in d.pins]
            out.devices.append(nd)
    return out


def _inputs(inputs):
    if inputs is None:
        from oxladder.config import Inputs
        inputs = Inputs().validate()
    return inputs


def lvs_circuit(inputs=None) -> Circuit:
    """Generator's ladder, flattened, plus the centre dummy unit (all pins vss)."""
    inputs = _inputs(inputs)
    c = flatten(generator.generate(inputs))
    d = hand.design(inputs)
    c.res(CENTRE_DUMMY, "vss", "vss", "vss", l=d.res_l, width=d.res_width)
    return c


def mos_params(dev):
    p = dev.params
    return {"w": _g(p["w"] / p["nf"]), "l": p["l"], "nf": p["nf"], "guard": 1, "topc": 0, "botc": 1,
            "viagl": 100, "viagr": 100}


def gencell_of(dev):
    if dev.kind == "mos":
        return (NGEN if "nfet" in dev.model else PGEN), mos_params(dev)
    if dev.kind == "res":
        return dev.model, {"l": _g(dev.params["l"]), "guard": 0}
    raise ValueError(f"{dev.name}: no layout for device kind {dev.kind}")


def chain(side: str, N: int) -> list:
    """One ladder's 25 units in chain order, LSB end first, as (name, bottom net, top net).

    Every switch sits below the row, so every leg's switch end (l<i>, tl) is at the
    bottom and every node n<i> too; the leg's midpoint m<i> (and tm) is a strap between
    two neighbouring top pads.  A rung joins n<i> (top pad, brought back down by a
    metal2 return over its own body) to n<i+1> (bottom pad).  The chain
    t1 t0 b0 a0 r0 b1 a1 r1 ... r<N-2> b<N-1> a<N-1> keeps each node's units within
    two places of each other; the MSB node (the output) has no return."""
    s = side
    nn = [f"{s}n{i}" for i in range(N - 1)] + ["outp" if s == "p" else "outn"]
    out = [(f"r{s}t1", f"{s}tl", f"{s}tm"), (f"r{s}t0", nn[0], f"{s}tm")]
    for i in range(N):
        out += [(f"r{s}leg{i}b", nn[i], f"{s}m{i}"), (f"r{s}leg{i}a", f"{s}l{i}", f"{s}m{i}")]
        if i < N - 1:
            out.append((f"r{s}rung{i}", nn[i + 1], nn[i]))
    return out


def centroid_order(n_active: int = 25) -> list:
    """The row between the end dummies: 'P'/'N' per slot and 'D' for the centre dummy.

    Unit k of each ladder's chain forms pair k; pairs alternate PN / NP (ABBA) so each
    ladder's units stay side by side with the other's.  The middle pair is split by the
    centre dummy, and one pair past it repeats its neighbour's order, so that the P
    and N slot positions sum to the same value: one shared centroid."""
    mid = n_active // 2
    seq = []
    for k in range(n_active):
        pn = (k % 2 == 1) != (k == mid + 1)
        if k == mid:
            seq += ["P", "D", "N"]
        else:
            seq += ["P", "N"] if pn else ["N", "P"]
    return seq


def centroid_slots(n_active: int = 25):
    """{offset: 'P'|'N'} for the slots around the centre dummy (offset 0)."""
    seq = centroid_order(n_active)
    c = seq.index("D")
    return {i - c: s for i, s in enumerate(seq) if s != "D"}


# geometry of the resistor row (Magic internal units, 5 nm)
R_GAP = 100          # unit to unit (bbox) gap
TRACK_W = 160        # metal2 strap tracks, 0.8 um
TRACK_PITCH = 220     # 0.3 um apart
CH_W = 160           # metal3 channel (switch -> leg), 0.8 um
CH_PITCH = 250       # 0.45 um apart
TRUNK_W = 160        # metal4 trunk from a switch's drain bus to its channel
TRUNK_SEP = 320      # trunk centre to centre (metal4 0.3 spacing, with the stacks' pads)
BUS_PITCH = 92        # row buses 0.32 um wide, 0.14 um apart (met2.2)
ROW_CLEAR = 40        # device metal to the nearest bus pad, 0.2 um
ROW_SPACE = 30        # one row's top bus to the next row's bottom bus, 0.15 um
BUS_PAD = 12          # more beside the leg and reference buses: their via2 pads (0.38 metal2)
COL_PITCH = 92        # metal1 join columns 0.32 um wide, 0.14 um apart (met1.2)
PIN_PITCH = 150       # the ports' columns (pins): the top level's metal2 drops and via pads
                      # on them need 0.75 um (at 0.46 they were 0.03 um apart: met2.2 in the top)


def _via1_box(c, x1, y1, x2, y2):
    """metal1 + metal2 over the box and a via1 area inset 0.16 um (Magic cuts an array)."""
    c.paint_iu("metal1", x1, y1, x2, y2)
    c.paint_iu("metal2", x1, y1, x2, y2)
    c.paint_iu("via1", x1 + 32, y1 + 32, x2 - 32, y2 - 32)


def _tracks(spans: dict, first: list = (), last: list = ()) -> dict:
    """Greedy interval colouring: {net: (x1, x2)} -> {net: track index}; nets in `last`
    each get a track of their own after the others."""
    out, ends = {}, []
    for net in sorted((n for n in spans if n not in last), key=lambda n: spans[n]):
        x1, x2 = spans[net]
        for k, e in enumerate(ends):
            if e + 240 <= x1:
                out[net], ends[k] = k, x2
                break
        else:
            out[net] = len(ends)
            ends.append(x2)
    for net in last:
        if net in spans:
            out[net] = len(ends)
            ends.append(spans[net][1])
    return out


def layout(outdir: Path, inputs=None, faults=(), name=None) -> dict:
    check_faults("dac", faults, FAULTS)
    outdir = Path(outdir)
    inputs = _inputs(inputs)
    circ = lvs_circuit(inputs)
    N = hand.design(inputs).resolution
    name = name or circ.name
    devs = {d.name: d for d in circ.devices}
    nets_of = {d.name: dict(d.pins) for d in circ.devices}

    # ---- the resistor row: end dummies, then the two chains interleaved around Dc
    chains = {"P": chain("p", N), "N": chain("n", N)}
    seq = centroid_order(len(chains["P"]))
    pos = {"P": 0, "N": 0}
    units = [("rpdum0", "vss", "vss"), ("rndum0", "vss", "vss")]
    for s in seq:
        if s == "D":
            units.append((CENTRE_DUMMY, "vss", "vss"))
        else:
            units.append(chains[s][pos[s]])
            pos[s] += 1
    units += [("rndum1", "vss", "vss"), ("rpdum1", "vss", "vss")]
    res_row = [u[0] for u in units]
    for n, lo, hi in units:
        if sorted((lo, hi)) != sorted((nets_of[n]["p"], nets_of[n]["n"])):
            raise ValueError(f"{n}: chain nets {lo}/{hi} differ from the generator's {nets_of[n]}")
    leg_nets = [u[1] for side in "PN" for u in chains[side] if u[0].endswith(("a", "t1"))]

    # ---- MOS rows (below the ladder), switches in chain order (LSB end left)
    inv_n = [f"inv{ab}{i}_mn" for i in range(N) for ab in "ab"]
    inv_p = [f"inv{ab}{i}_mp" for i in range(N) for ab in "ab"]
    bits = ["t"] + list(range(N))
    sw_n = [f"sw{s}{i}_mn" for i in bits for s in "pn"]
    sw_pp = [f"swp{i}_mp" for i in bits]
    sw_pn = [f"swn{i}_mp" for i in bits]
    # the inverters' nfets and pfets share one row (they share their gate and drain nets,
    # so one set of buses serves both); INV_NP_GAP keeps the pfet wells off the nfets
    # the inverters sit at the two ends of the switch nfet row (nfets left, pfets right):
    # one set of gate buses serves both (the switch gates are the inverters' outputs)
    rows = [("n", inv_n + sw_n + inv_p), ("p", sw_pp), ("p", sw_pn)]
    placed = {n for _, r in rows for n in r} | set(res_row)
    if placed != set(devs):
        raise ValueError(f"floorplan mismatch: missing {sorted(set(devs) - placed)} "
                         f"extra {sorted(placed - set(devs))}")

    want = {n: gencell_of(devs[n]) for n in devs}
    keys = list(dict.fromkeys((g, tuple(sorted(p.items()))) for g, p in want.values()))
    geoms = M.probe([(g, dict(p)) for g, p in keys], outdir / "probe")
    G = dict(zip(keys, geoms))

    def geom(n):
        g, p = want[n]
        return G[(g, tuple(sorted(p.items())))]

    def rowdev(n):
        d, nets = devs[n], nets_of[n]
        return RowDevice(n, geom(n), d=nets["d"], g=nets["g"], s=nets["s"], b=nets["b"],
                         space_before=INV_NP_GAP if inv_p and n == inv_p[0] else 0)

    cell = M.Cell(name)
    plan = RowPlan(cell, bus_pitch=BUS_PITCH, clear=ROW_CLEAR, row_space=ROW_SPACE)
    y = 0
    for kind, r in rows:
        # each leg net is local to one device of a switch row: all share one bus height
        y = plan.row([rowdev(n) for n in r], y=y, center=0, gap=0, share=leg_nets,
                     padded=tuple(leg_nets) + ("refp", "refn"), pad_extra=BUS_PAD)
    y_mos = plan.extent[3]

    # ---- geometry of the resistor row
    ug = geom(res_row[0])
    UW, UH = ug.size
    pads = sorted(_pads(ug), key=lambda c: c[1])
    (bp, tp) = pads                       # bottom and top pad (local)
    pitch = UW + R_GAP
    row_w = len(units) * pitch - R_GAP
    X0 = -row_w // 2
    xs = {n: X0 + k * pitch for k, n in enumerate(res_row)}
    FULL = (bp[0] + 16, bp[2] - 16)       # stub across the unit
    LEFT = (bp[0] + 16, (bp[0] + bp[2]) // 2 - 40)
    RIGHT = ((bp[0] + bp[2]) // 2 + 40, bp[2] - 16)

    # terminals: (net, side, x1, x2, unit, kind) kind: pad | ret | leg
    terms = []
    for n, lo, hi in units:
        x = xs[n]
        if "rung" in n:
            terms.append((lo, "b", x + LEFT[0], x + LEFT[1], n, "pad"))
            terms.append((hi, "b", x + RIGHT[0], x + RIGHT[1], n, "ret"))
            continue
        if lo in leg_nets:
            terms.append((lo, "b", x + FULL[0], x + FULL[1], n, "leg"))
        else:
            terms.append((lo, "b", x + FULL[0], x + FULL[1], n, "pad"))
        terms.append((hi, "t", x + FULL[0], x + FULL[1], n, "pad"))
    spans = {"b": {}, "t": {}}
    for net, side, x1, x2, n, kind in terms:
        if kind == "leg":
            continue
        a, b = spans[side].get(net, (x1, x2))
        spans[side][net] = (min(a, x1), max(b, x2))
    trk = {s: _tracks(spans[s], last=["vss"]) for s in "bt"}
    nb, nt = (max(trk[s].values()) + 1 for s in "bt")

    # ---- switch drains (leg nets): a local metal2 bus over each device, a via stack to a
    # metal4 trunk (positions chosen here, drawn below), the trunk up to the net's metal3
    # channel, the channel to the leg's stub
    leg_x = {t[0]: (t[2] + t[3]) // 2 for t in terms if t[5] == "leg"}
    used = []
    groups = []
    for net in leg_nets:
        pts = plan.buses.pop(net)
        for by in sorted({yy for yy, _ in pts}):
            bx = [xx for yy, xx in pts if yy == by]
            groups.append((net, by, min(bx), max(bx)))
    groups.sort(key=lambda g: g[3] - g[2])          # narrow devices choose first
    trunks, trunk_at = {}, []
    for net, by, x1, x2 in groups:
        lo, hi = x1 + 60, x2 - 60
        target = min(max(leg_x[net], lo), hi)
        cands = sorted(range(lo, hi + 1, 10), key=lambda v: abs(v - target))
        xt = next((v for v in cands if all(abs(v - u) >= TRUNK_SEP for u in used)), None)
        if xt is None:
            raise ValueError(f"no free trunk position for {net} over x {x1}..{x2}")
        used.append(xt)
        trunks.setdefault(net, []).append(xt)
        trunk_at.append((net, by, x1, x2, xt))
    # channels: a net's channel runs from its leftmost to its rightmost trunk or leg
    # landing; channels whose spans are apart share a height (interval colouring)
    ch_span = {net: (min(trunks[net] + [leg_x[net]]) - 80, max(trunks[net] + [leg_x[net]]) + 80)
               for net in leg_nets}
    ch_k = _tracks(ch_span)
    n_ch = max(ch_k.values()) + 1

    # nets that never leave the MOS rows (the inverters' outputs, and refp/refn whose
    # pins are the metal5 straps) join on columns right beside the rows, under the ring's
    # span; only the ports' columns go on past the ring to the top edge
    ports = list(generator.generate(inputs).ports)
    top_nets = [p for p in ports if p not in ("refp", "refn")]
    inner = [n for n in ("refp", "refn") if n in plan.buses] + [n for n in plan.buses if n not in ports]
    # half of them on the left of the rows (refn, the lower bits), half on the right
    left = [n for n in inner if n == "refn" or (n[-1:].isdigit() and int(n[-1]) < N // 2)]
    right = [n for n in inner if n not in left]
    inner_cols = _join_left(cell, plan, left)
    rest = {n: b for n, b in plan.buses.items() if n not in right}
    plan.buses = {n: b for n, b in plan.buses.items() if n in right}
    inner_cols.update(plan.join(right, extra_x=200, pitch=COL_PITCH))
    plan.buses.update(rest)

    # vertical stack: MOS rows | channels | ring | bottom tracks | row | top tracks | ring
    ch_y = {net: y_mos + 200 + ch_k[net] * CH_PITCH for net in leg_nets}
    ring_y1 = y_mos + 200 + (n_ch - 1) * CH_PITCH + 200     # 1 um: the landings' via1 boxes
    YR = ring_y1 + 160 + 100 + (nb - 1) * TRACK_PITCH + 450 - bp[1]
    yb = {net: YR + bp[1] - 450 - k * TRACK_PITCH for net, k in trk["b"].items()}
    yt = {net: YR + tp[3] + 350 + k * TRACK_PITCH for net, k in trk["t"].items()}
    ring = (X0 - 260, ring_y1, X0 + row_w + 260, YR + tp[3] + 350 + (nt - 1) * TRACK_PITCH + 100 + 160)

    # place the units
    for n in res_row:
        plan.devices[n] = cell.device(n, geom(n), xs[n] * 0.005, YR * 0.005)
    opened = f"rpleg{N - 1}b" if "leg_2r_open" in faults else None

    # metal2 tracks
    for side, yy in (("b", yb), ("t", yt)):
        for net, (x1, x2) in spans[side].items():
            if net == "vss":
                x1, x2 = X0 - 60, ring[2]
            cell.paint_iu("metal2", x1, yy[net] - TRACK_W // 2, x2, yy[net] + TRACK_W // 2)
    # stubs from the pads (and rung returns) to the tracks / channels
    for net, side, x1, x2, n, kind in terms:
        if n == opened and side == "b":
            continue
        if side == "t":
            ty = yt[net]
            cell.paint_iu("metal1", x1, YR + tp[1] + 20, x2, ty + TRACK_W // 2)
            _via1_box(cell, x1, ty - TRACK_W // 2, x2, ty + TRACK_W // 2)
            continue
        if kind == "ret":
            # metal2 over the rung from a via1 area on its top pad down past its bottom pad
            ux = xs[n]
            _via1_box(cell, ux + FULL[0], YR + tp[1] + 20, ux + FULL[1], YR + tp[3] - 20)
            cell.paint_iu("metal2", ux + FULL[0], YR + bp[1], ux + FULL[1], YR + tp[3] - 20)
            land = (YR + bp[1] - 60 - 160, YR + bp[1] - 60)
            cell.paint_iu("metal2", x1, land[0], x2, YR + bp[1] + 40)
            _via1_box(cell, x1, land[0], x2, land[1])
            top = land[1]
        else:
            top = YR + bp[3] - 20
        if kind == "leg":
            cy = ch_y[net]
            cell.paint_iu("metal1", x1, cy - 100, x2, top)
            _via1_box(cell, x1, cy - 100, x2, cy + 100)
            cell.paint_iu("metal3", x1 + 20, cy - CH_W // 2, x2 - 20, cy + CH_W // 2)
            cell.paint_iu("via2", x1 + 40, cy - 56, x2 - 40, cy + 56)
            continue
        ty = yb[net]
        cell.paint_iu("metal1", x1, ty - TRACK_W // 2, x2, top)
        _via1_box(cell, x1, ty - TRACK_W // 2, x2, ty + TRACK_W // 2)

    # ---- switch drains: draw the buses, stacks and trunks chosen above
    for net, by, x1, x2, xt in trunk_at:
        cell.paint_iu("metal2", x1 - 32, by - BUS_W // 2, x2 + 32, by + BUS_W // 2)
        cy = ch_y[net]
        cell.paint_iu("metal2", xt - 38, by - 38, xt + 38, by + 38)
        cell.paint_iu("via2", xt - 28, by - 28, xt + 28, by + 28)
        for yy in (by, cy):
            cell.paint_iu("metal3", xt - 50, yy - 50, xt + 50, yy + 50)
            cell.paint_iu("via3", xt - 32, yy - 32, xt + 32, yy + 32)
        cell.paint_iu("metal4", xt - TRUNK_W // 2, by - 50, xt + TRUNK_W // 2, cy + 50)
    for net in leg_nets:
        xs_ = trunks[net] + [leg_x[net]]
        cy = ch_y[net]
        cell.paint_iu("metal3", min(xs_) - 80, cy - CH_W // 2, max(xs_) + 80, cy + CH_W // 2)

    # ---- reference rails: a metal3 plate over each switch row's devices, joined to the
    # row's refp/refn bus by via2s clear of the drain stacks; the two refp plates are tied
    # by metal4 straps; each port label sits on its plate (no long bus or column in series)
    rails = {}
    for k, (ref, rowname) in enumerate((("refn", "sw_n"), ("refp", "sw_pp"), ("refp", "sw_pn"))):
        rx1, ry1, rx2, rtop = plan.rows[k]
        members = {"sw_n": sw_n, "sw_pp": sw_pp, "sw_pn": sw_pn}[rowname]
        dy = min(plan.devices[m].y for m in members)
        by = min(yy for yy, _ in plan.buses[ref] if ry1 <= yy <= rtop)
        xs_b = sorted(xx for yy, xx in plan.buses[ref] if yy == by)
        plate = (xs_b[0] - 32, dy + 100, xs_b[-1] + 32, by - 30)   # wide metal3: 0.4 um to the stacks (met3.3d)
        cell.paint_iu("metal3", *plate)
        last = None
        for xx in xs_b:
            if all(abs(xx - u) >= 220 for u in used) and (last is None or xx - last >= 200):
                cell.via2_iu(xx, by)
                last = xx
        rails.setdefault(ref, []).append(plate)
    pa, pb = rails["refp"]
    lo_x, hi_x = max(pa[0], pb[0]) + 200, min(pa[2], pb[2]) - 200
    straps = []
    for xx in range(lo_x, hi_x, 10):
        if all(abs(xx - u) >= 340 for u in used) and (not straps or xx - straps[-1] >= 1500):
            straps.append(xx)
    for xx in straps:
        cy1, cy2 = (pa[1] + pa[3]) // 2, (pb[1] + pb[3]) // 2
        cell.paint_iu("metal4", xx - 100, cy1 - 100, xx + 100, cy2 + 100)
        for cy in (cy1, cy2):
            cell.paint_iu("via3", xx - 60, cy - 60, xx + 60, cy + 60)

    # ---- guard ring round the row and its tracks, tied to the vss tracks on its right side
    gaps = []
    if "ring_gap" in faults:
        cx = (ring[0] + ring[2]) // 2
        gaps = [(cx - 100, ring[3] - 60, cx + 100, ring[3] + 60)]
    cell.guard_ring_iu(*ring, gaps=gaps)
    for yy in (yb["vss"], yt["vss"]):
        cell.mcon_iu(ring[2], yy)
        cell.via1_iu(ring[2], yy)
        plan.buses["vss"].append((yy, ring[2]))
    plan._grow(ring[0] - 100, ring[1] - 100, ring[2] + 100, ring[3] + 100)
    plan.rows.append(ring)

    outs = [p for p in ("outp", "outn") if p in ports]
    # the outputs leave the ring on their own bottom tracks, to the right (the MSB end, so
    # nothing else shares a track past them), to a metal1 column like every other port:
    # every port is a pin on the top edge, where the top level's router meets it
    for net in outs:
        x2 = spans["b"][net][1]
        for other, k in trk["b"].items():
            if other != net and k == trk["b"][net] and spans["b"].get(other, (0, 0))[1] > x2:
                raise ValueError(f"dac layout: {other} shares {net}'s track to its right")
        plan.buses.setdefault(net, []).append((yb[net], x2))
    done = plan.buses
    plan.buses = {n: b for n, b in done.items() if n not in inner}
    cols = plan.join([p for p in top_nets if p in plan.buses], extra_x=200, pitch=PIN_PITCH)
    plan.buses = done
    cols.update({n: c for n, c in inner_cols.items() if n not in cols})
    top_y = plan.extent[3] + 100
    ref_x = _ref_pins(cell, rails, straps, used, top_y)
    for net in ports:
        if net in ref_x:
            x = ref_x[net]
            cell.label_iu(net, "metal5", x - M5_W // 2, top_y - 32, x + M5_W // 2, top_y + 32)
            continue
        if net not in cols:
            raise ValueError(f"port {net} has no metal in the layout")
        cx, lo, hi = cols[net]
        cell.paint_iu("metal1", cx - 32, hi, cx + 32, top_y + 32)
        cell.label_iu(net, "metal1", cx - 32, top_y - 32, cx + 32, top_y + 32)
    # grounded metal3 shield over the whole ring interior (row, its tracks, the outputs),
    # tied by via2 to the vss tracks
    shield = (ring[0] + 120, ring[1] + 120, ring[2] - 120, ring[3] - 120)
    if "no_shield" not in faults:
        cell.paint_iu("metal3", *shield)
        # and over the outputs' way out: their tracks past the ring and their columns up to
        # the pins on the top edge (one piece with the shield)
        ox = max(cols[n][0] for n in outs) + 100
        oy = min(yb[n] for n in outs) - 200
        cell.paint_iu("metal3", shield[2] - 200, oy, ox, top_y + 32)
        for yy in (yb["vss"], yt["vss"]):
            for xx in range(X0, X0 + row_w, 4000):
                cell.via2_iu(xx, yy)
    if "spacing_cut" in faults:
        plan.spacing_cut(cell)
    res = cell.build(outdir)
    x1, y1, x2, y2 = plan.extent
    w_um, h_um = (x2 - x1) * GRID, (top_y + 60 - y1) * GRID
    rx1, ry1, rx2, ry2 = ring
    res.update(name=name, circuit=circ, ring=ring, plan=plan, ports=ports, res_row=res_row,
               shield=shield, width_um=w_um, height_um=h_um, area_um2=w_um * h_um,
               ring_um=((rx2 - rx1) * GRID, (ry2 - ry1) * GRID), trunks=trunks, channels=ch_y)
    return res


def _join_left(cell, plan, nets, extra_x=200, pitch=None) -> dict:
    """RowPlan.join mirrored: each net's metal2 buses run left to a metal1 column of its
    own left of the rows.  Returns {net: (column x, y low, y high)}."""
    pitch = pitch or COL_PITCH
    xl = plan.extent[0] - extra_x
    cols = {}
    for i, net in enumerate(nets):
        cx = xl - i * pitch - 32
        ys = sorted({y for y, _ in plan.buses[net]})
        for by in ys:
            xs = [x for y, x in plan.buses[net] if y == by]
            cell.paint_iu("metal2", cx, by - BUS_W // 2, max(xs) + 32, by + BUS_W // 2)
            cell.via1_iu(cx, by)
        cols[net] = (cx, ys[0], ys[-1])
        cell.paint_iu("metal1", cx - 32, ys[0] - 32, cx + 32, ys[-1] + 32)
    if nets:
        plan._grow(xl - len(nets) * pitch, plan.extent[1], plan.extent[2], plan.extent[3])
    return cols


M5_W = 320           # metal5 reference straps, 1.6 um (met5.1)
V4 = 118             # half a via4 area (1.18 um: via4.1 + 2 x via4.4)


def _ref_pins(cell, rails, straps, used, top_y) -> dict:
    """refp and refn up to the top edge on metal5 straps, straight from their metal3
    plates (a via3/via4 stack on each plate), so the reference enters at the plates (a
    shared bus or column in series costs INL, see the module notes) and the pins sit on
    the top edge with the others.  metal5 is used nowhere else in the ladder.  refp's
    stack sits on a metal4 strap (which ties its two plates), between the strap's via3s;
    refn's on its plate, clear of the metal4 trunks.  Returns {net: strap x}."""
    out = {}
    pa, pb = rails["refp"]
    xp = min(straps, key=abs)
    yp = ((pa[1] + pa[3]) // 2 + (pb[1] + pb[3]) // 2) // 2
    n = rails["refn"][0]
    cy = (n[1] + n[3]) // 2
    cands = sorted(range(n[0] + 400, n[2] - 400, 10), key=abs)
    xn = next(x for x in cands if all(abs(x - u) >= 340 for u in used)
              and abs(x - xp) >= 2 * M5_W + 200 and all(abs(x - s) >= 400 for s in straps))
    for net, x, yv in (("refp", xp, yp), ("refn", xn, cy + 60 + 2 * V4)):
        if net == "refn":
            cell.paint_iu("metal4", x - V4, cy - 60, x + V4, yv + V4)
            cell.paint_iu("via3", x - 40, cy - 40, x + 40, cy + 40)
        cell.paint_iu("metal4", x - V4, yv - V4, x + V4, yv + V4)
        cell.paint_iu("via4", x - V4, yv - V4, x + V4, yv + V4)
        cell.paint_iu("metal5", x - M5_W // 2, yv - V4 - 30, x + M5_W // 2, top_y + 32)
        out[net] = x
    return out


def _pads(g):
    """The two metal1 pads of a resistor unit (local coordinates)."""
    from oxladder.signoff.place import _clusters
    pads = _clusters(g.local("metal1") + g.local("viali"))
    if len(pads) != 2:
        raise ValueError(f"{g.gencell}: expected two resistor pads, found {len(pads)}")
    return pads


def extracted_netlist(res: dict) -> str:
    """The layout's device-level extraction (Magic ``ext2spice lvs``, no parasitics)
    as SPICE text defining a subckt named like the schematic, with its port order,
    so the dac benches run on it unchanged (file key "dac.spice")."""
    from oxladder.signoff import lvs, pex
    name, ports = res["name"], res["ports"]
    path = Path(res["dir"]) / f"{name}_lay.spice"
    if not path.exists():
        path = lvs.extract(res["dir"], name)
    return pex.wrap_layout_subckt(path.read_text(), name, name, ports,
                                  header=f"{name}: device-level extraction of the layout (no parasitics)",
                                  where=str(path))
