"""The bandgap laid out by the tool (Magic Tcl through oxladder.signoff).

Every device comes from the generator's Circuit (names, nets, sizes); LVS runs
against that same Circuit.  Floorplan, bottom to top:

  pnp array    5 x 5 pnp_05v5_W3p40 cells, Q1 in the centre, the 24 Q2 units
               round it: both share one centroid (the 1:24 common-centroid
               arrangement).  Each cell's base ring is strapped to its
               collector ring in li (base = collector = vss); Q2 emitters are
               joined on a metal2 grid that skips the centre cell; Q1's
               emitter and the Q2 grid leave on metal3 down over the array to
               metal2 lines below it (every array bus leaves below).
  bottom band  the pnp array at the left; every resistor chain in ONE block to its
               right (place.res_block): the tap dividers R2AA / R2AB / R2BA / R2BB
               interleaved about R1, then R3, RS, RF.  The array's buses leave below
               it, the block's on metal2 levels of their own below and above its
               segments: nothing crosses.  The band sets the cell's width.
  pfet rows    MP1 / MP2 / MP3 units interleaved (common centroid, the current
               sources that set the core ratio), MP4, MP0, MPT, MS1: three rows as
               wide as the band, filled first-fit (19, 19, 9 units + MPT)
  pair row     MIA / MIB units A B B A (own n-wells, body = tail), then WELL_GAP and
               the p rows' overflow (5 MS1 units) and MS3 in a vdd well
  nfet row     MLA / MLB interleaved, MND
  MIM array    CNG, CF, CREF: 7 columns x 4 rows of 30 x 30 um cells laid OVER the
               MOS rows and resistors (their routing is li/metal1/metal2 only, so
               no metal3/metal4/via2 lies under a cap), top-aligned with the rows,
               right of the pnp array (its Q1 / Q2 lines are metal3);
               one net per column, top plates and bottom plates joined in metal4
               and taken DOWN to metal3 buses below the array (over the resistor
               block), each bus running right to its net's join column and
               dropping onto it (_cap_array, _cap_drops): the array adds no height.
               The bottom plates are vss: a grounded metal3 plane over the devices.
  History: the first floorplan had three cap rows of their own (0.0895 mm2); every resistor in
  one 270 um row above the pnp array, 0.0612; the pnp array, R3/RS/RF and MP0/MS1 rows
  in a bottom band under 210 um rows, 221 x 244 um, 0.0539; this floorplan (rows at the
  band width, the top's shelves want cells <= ~170 um tall) 308 x 169 um, 0.0520 mm2
  with RF 2 Mohm, 288 x 169 um, 0.0487 mm2 with RF 1 Mohm / CF 13 units (hand.py
  FILTER: the RC split moved to the MIMs, which cost no area over the rows).

Rows are as wide as the bottom band (or ROW_MIN, or the widest device).  Nets join on
metal1 columns at the right (oxladder.signoff.place.RowPlan), where the port labels sit.

Layout faults (named options): spacing_cut (a metal2 notch next to the vss
bus: DRC), r2_open (one tap-divider segment left unconnected at one end:
LVS), startup_open (MS3's gate, the start-up injector, left floating: LVS).
"""
from __future__ import annotations

from pathlib import Path

from oxladder.signoff import magic as M
from oxladder.signoff.place import (COL_PITCH, COL_W, RowDevice, RowPlan, check_faults, device_units,
                                    res_block, res_width, row_gencell, via3_iu)

from . import generator

BENCH_NETS = ("vg", "ng", "va", "vb", "tail", "da", "vr", "sx")   # .ic/.nodeset in benches/*.spice

FAULTS = ("spacing_cut", "r2_open", "startup_open")
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
GRID = 0.005
SIDE_CHAINS = ("R3", "RS", "RF")   # resistor chains after the core's in the band's block
ROW_MIN = 42000          # 210 um: the narrowest row wrap (see layout())
SIDE_GAP = 400           # 2 um: pnp array to the resistor block
WELL_GAP = 300           # 1.5 um between pfet n-wells of different nets in one row (nwell.2a 1.27)
PNP_GAP = 100            # 0.5 um between pnp cells (tap rings not merged)
ARRAY = 5                # 5 x 5 pnp cells: Q1 in the centre, 24 x Q2


gencell_of = row_gencell      # one kit generator call per device unit (signoff.place)


def _mix(*groups) -> list:
    """Interleave unit lists round-robin, mirrored every other pass (A B C C B A ...)."""
    groups = [list(g) for g in groups if g]
    out, k = [], 0
    while any(groups):
        order = groups if k % 2 == 0 else groups[::-1]
        for g in order:
            if g:
                out.append(g.pop(0))
        k += 1
    return out


def _pnp_array(cell, geom, q1_net, q2_net, x0, y0, plan):
    """Place the 5 x 5 array at (x0, y0) (internal units); returns its top y.
    Registers metal2 bus points for q2_net (bottom grid row), q1_net (above the
    array) and vss (below it) in plan.buses."""
    W, H = geom.size
    P = W + PNP_GAP
    c = ARRAY // 2
    e = [r for r in geom.local("metal1")]
    ex1, ey1 = min(r[0] for r in e), min(r[1] for r in e)
    ex2, ey2 = max(r[2] for r in e), max(r[3] for r in e)
    ecx, ecy = (ex1 + ex2) // 2, (ey1 + ey2) // 2
    k2 = 0
    centers = {}
    for j in range(ARRAY):
        for i in range(ARRAY):
            x, y = x0 + i * P, y0 + j * P
            name = "Q1_0" if (i, j) == (c, c) else f"Q2_{k2}"
            if (i, j) != (c, c):
                k2 += 1
            cell.device(name, geom, x * GRID, y * GRID)
            # base ring (li, 189..242) to collector ring (li, 26..61): a li strap
            cell.paint_iu("locali", x + ecx - 40, y + 30, x + ecx + 40, y + 230)
            centers[(i, j)] = (x + ecx, y + ecy)
            cell.via1_iu(x + ecx, y + ecy)
            # collector ring to metal1 at the bottom band (mcon) for the vss grid
            cell.mcon_iu(x + 100, y + 43)
    top = y0 + ARRAY * P - PNP_GAP
    # Q2 emitters: metal2 rows (all but the centre row) and columns (all but the centre
    # column); the centre row / column devices join through the crossing lines.
    for j in range(ARRAY):
        if j == c:
            continue
        ys = centers[(0, j)][1]
        cell.paint_iu("metal2", centers[(0, j)][0] - 32, ys - 32, centers[(ARRAY - 1, j)][0] + 32, ys + 32)
    for i in range(ARRAY):
        if i == c:
            continue
        xs = centers[(i, 0)][0]
        cell.paint_iu("metal2", xs - 32, centers[(i, 0)][1] - 32, xs + 32, centers[(i, ARRAY - 1)][1] + 32)
    # Every bus of the array leaves BELOW it (vss, then q1, then q2, each a metal2 line
    # running right to its join column), so devices may stand to the array's right: their
    # metal2 lies above the array's bottom edge.  Q1 and Q2 reach their lines on metal3.
    yv = y0 - 150       # bus pitch 0.6 um (0.32 lines, 0.38 via2 pads)
    yq1 = y0 - 270
    yq2 = y0 - 390
    # Q1: via2 on its emitter, metal3 down over the grid to its line
    qx, qy = centers[(c, c)]
    cell.via2_iu(qx, qy)
    cell.paint_iu("metal3", qx - 40, yq1 - 40, qx + 40, qy + 40)
    cell.via2_iu(qx, yq1)
    cell.paint_iu("metal2", qx - 32, yq1 - 32, qx + 32, yq1 + 32)
    plan.buses.setdefault(q1_net, []).append((yq1, qx))
    # Q2: via2 where the grid's first row and column cross, metal3 down to its line
    gx, gy = centers[(0, 0)]
    cell.via2_iu(gx, gy)
    cell.paint_iu("metal3", gx - 40, yq2 - 40, gx + 40, gy + 40)
    cell.via2_iu(gx, yq2)
    cell.paint_iu("metal2", gx - 32, yq2 - 32, gx + 32, yq2 + 32)
    plan.buses.setdefault(q2_net, []).append((yq2, gx))
    # vss: metal1 stubs from the bottom-row collector contacts down to a metal2 line
    for i in range(ARRAY):
        x = x0 + i * P + 100
        cell.paint_iu("metal1", x - 29, yv, x + 29, y0 + 43 + 29)
        cell.via1_iu(x, yv)
        plan.buses.setdefault("vss", []).append((yv, x))
    plan._grow(x0, yq2 - 40, x0 + ARRAY * P - PNP_GAP, top)
    return top + 300


CAP_ROWS = 4             # MIM array rows (over the MOS rows and resistors)
CAP_GAP = 300            # 1.5 um between MIM cells (capm.11: unrelated metal3 1.34 um away)
M3_BUS = 100             # metal3 bus width below the MIM array (0.5 um)
JOIN_X = 200             # the rightmost device to the first join column (RowPlan.join extra_x)
M3_PITCH = 160          # 0.5 um buses and via3/stack pads, 0.3 um apart (met3.2)


def _cap_array(cell, plan, caps, G, devs, rows: int = CAP_ROWS, x_left=None):
    """The MIM capacitors as an array laid OVER the MOS rows and resistors (these use
    no metal3/metal4/via2: their routing is li, metal1, metal2), top-aligned with the
    rows.  One net per column (its units stacked ``rows`` high): the column's top plates
    are joined by a metal4 strap down the column centre, the bottom plates (every one
    vss here) by the generator's own metal4 strip at each cell's right edge, continued
    across the gaps.  Both run DOWN past the array to metal3 buses, one per net, 1.5 um
    below it (over the resistor block: no metal3 of any other net lies under the array
    or its buses), so the array adds no height above the rows.  Returns {net: bus y}
    and the buses' left end: each bus runs right to its net's join column, where
    _cap_drops stacks it down to that column (metal3 crosses the other columns).  The
    bottom plates (vss) cover the devices below as a grounded metal3 plane."""
    if not caps:
        return {}, None
    cols = []
    for units_ in caps:
        for k in range(0, len(units_), rows):
            cols.append(units_[k:k + rows])
    # one unit size per column (columns of different sizes share the pitch of the largest;
    # with equal units this is the plain array)
    for col in cols:
        if len({G[n].size for _, n in col}) != 1:
            raise ValueError("MIM array: one unit size per column")
    W = max(G[col[0][1]].size[0] for col in cols)
    H = max(G[col[0][1]].size[1] for col in cols)
    nets_c0 = {dict(devs[n].pins)["c0"] for col in cols for _, n in col}
    nets_c1 = {dict(devs[n].pins)["c1"] for col in cols for _, n in col}
    px, py = W + CAP_GAP, H + CAP_GAP
    width = len(cols) * px - CAP_GAP
    y_top = plan.extent[3]
    y0 = y_top - rows * py + CAP_GAP
    x0 = -width // 2 if x_left is None else x_left
    bus_nets = sorted(nets_c1) + sorted(nets_c0)
    ybus = {n: y0 - CAP_GAP - M3_BUS // 2 - k * M3_PITCH for k, n in enumerate(bus_nets)}
    ytop_cell = y_top - py + CAP_GAP          # the top row's cells
    for ci, col in enumerate(cols):
        x = x0 + ci * px
        g = G[col[0][1]]
        # the bottom-plate strip: the via3 column at the cell's right edge
        v3 = g.local("via3")[0]
        sx1, sx2 = v3[0], v3[2]
        plate = g.local("mimcapcontact")[0]
        c1s = {dict(devs[n].pins)["c1"] for _, n in col}
        if len(c1s) != 1:
            raise ValueError("bandgap layout: one bottom-plate net per MIM column")
        c0 = dict(devs[col[0][1]].pins)["c0"]
        c1 = c1s.pop()
        for r, (inst, n) in enumerate(col):
            cell.device(inst, G[n], x * GRID, (y_top - (r + 1) * py + CAP_GAP) * GRID)
        cx = x + (plate[0] + plate[2]) // 2
        # top plates: one metal4 strap from the net's bus up to the top cell's plate
        cell.paint_iu("metal4", cx - 80, ybus[c0] - 40, cx + 80, ytop_cell + plate[3] - 200)
        via3_iu(cell, cx, ybus[c0])
        # bottom plates: the right-edge strip continued through the gaps down to the bus
        bx = x + (sx1 + sx2) // 2
        cell.paint_iu("metal4", x + sx1, ybus[c1] - 40, x + sx2, ytop_cell + v3[3])
        via3_iu(cell, bx, ybus[c1])
    plan._grow(x0, min(ybus.values()) - M3_BUS, x0 + width, y_top)
    return ybus, x0


def _cap_drops(cell, plan, ybus, x0, cols_x):
    """Each MIM bus (metal3) runs right to its net's join column and drops to it there
    through a via stack; the column's metal1 takes it (registered as a bus point there)."""
    from oxladder.signoff.place import _stack
    for n, yb in ybus.items():
        xs = cols_x[n]
        cell.paint_iu("metal3", x0, yb - M3_BUS // 2, xs + 50, yb + M3_BUS // 2)
        for layer, rr in _stack(xs, yb, top_layer=3):
            cell.paint_iu(layer, *rr)
        plan.buses.setdefault(n, []).append((yb, xs))


def layout(outdir: Path, inputs=None, faults=(), name=None) -> dict:
    check_faults("bandgap", faults, FAULTS)
    outdir = Path(outdir)
    circ = generator.generate(inputs)
    name = name or circ.name
    devs = {d.name: d for d in circ.devices}

    def units(n):
        return device_units(circ, n)

    def series(prefix):
        return [u for n in sorted((n for n in devs if n.startswith(prefix + "_")),
                                  key=lambda s: int(s.rsplit("_", 1)[1])) for u in units(n)]

    groups = [
        ("p", _mix(units("MP1"), units("MP2"), units("MP3")) + units("MP4")
         + units("MP0") + units("MPT") + units("MS1")),
        # MS3 (the start-up injector, a vdd n-well) at the end of the pair row, WELL_GAP
        # from the pair's own n-well (body = tail)
        ("p", _mix(units("MIA"), units("MIB")) + units("MS3")),
        ("n", _mix(units("MLA"), units("MLB")) + units("MND")),
    ]
    caps = [units(n) for n in ("CNG", "CF", "CREF") if n in devs]
    # resistor chains, A side mirrored onto B side about R1 (local chain routing), then
    # R3, RS and RF, which match nothing (SIDE_CHAINS), all in one block beside the array
    chains = [[series(p) for p in ("R2AA", "R2AB", "R1", "R2BB", "R2BA")],
              [series(p) for p in SIDE_CHAINS]]
    chains = [[c for c in blk if c] for blk in chains]
    placed = {n for _, g in groups for _, n in g} | {"Q1", "Q2"} | {n for c in caps for _, n in c} | \
        {n for blk in chains for ch in blk for _, n in ch}
    extra = [u for n in devs if n not in placed for u in units(n)]
    if extra:
        groups.append(("extra", extra))

    want = {}
    for _, g in groups:
        for _, n in g:
            want[n] = gencell_of(devs[n])
    for blk in chains:
        for ch in blk:
            for _, n in ch:
                want[n] = gencell_of(devs[n])
    for c in caps:
        for _, n in c:
            want[n] = gencell_of(devs[n])
    keys = list(want)
    geoms = M.probe([want[k] for k in keys] + [(PNP, {"nx": 1})], outdir / "probe")
    G = dict(zip(keys, geoms[:-1]))
    g_pnp = geoms[-1]

    cell = M.Cell(name)
    plan = RowPlan(cell)
    q1 = dict(devs["Q1"].pins)
    q2 = dict(devs["Q2"].pins)
    if int(devs["Q1"].params.get("m", 1)) != 1 or int(devs["Q2"].params.get("m", 1)) != ARRAY * ARRAY - 1:
        raise ValueError("bandgap layout: the pnp array is drawn for 1 : 24")
    def rowdev(inst, n, space=0):
        d = devs[n]
        nets = dict(d.pins)
        op = ()
        if "startup_open" in faults and n == "MS3":
            op = ("g",)
        if d.kind == "mos":
            return RowDevice(inst, G[n], d=nets["d"], g=nets["g"], s=nets["s"], b=nets["b"], open_pins=op,
                             space_before=space)
        if d.kind == "res":
            return RowDevice(inst, G[n], p=nets["p"], n=nets["n"], open_pins=op)
        return RowDevice(inst, G[n], c0=nets["c0"], c1=nets["c1"])

    # bottom band: the pnp array, then every resistor chain in ONE block to its right
    # (the array's buses all leave below it, the block's on levels of their own below
    # and above its segments); the MOS rows above, each as wide as the band (the top's
    # shelves want blocks <= ~170 um tall: the band sets the width, the rows the rest)
    arr_w = ARRAY * (g_pnp.size[0] + PNP_GAP) - PNP_GAP
    res_chains = [ch for blk in chains for ch in blk]
    band_w = arr_w + SIDE_GAP + res_width(res_chains, G)
    row_max = max(band_w, max(G[n].size[0] for _, g in groups for _, n in g), ROW_MIN)
    xa = -row_max // 2
    y_arr = _pnp_array(cell, g_pnp, q1["e"], q2["e"], xa, 0, plan)
    y_res = res_block(cell, plan, res_chains, G, devs, 0, x0=xa + arr_w + SIDE_GAP,
                       open_inst="R2BB_0_0" if "r2_open" in faults else None)
    y = max(y_arr, y_res)
    def space(r, k):
        """The gap before unit k of row r: WELL_GAP where the n-well net changes."""
        if k == 0:
            return 0
        b0, b1 = dict(devs[r[k - 1][1]].pins).get("b"), dict(devs[r[k][1]].pins).get("b")
        return WELL_GAP if "pfet" in devs[r[k][1]].model and b0 != b1 else 0

    def width(r, gap):
        return sum(G[m].size[0] for _, m in r) + gap * (len(r) - 1) + sum(space(r, k) for k in range(len(r)))

    def fill(g, gap):
        """First fit, in order: each device goes into the first row with room (so a
        wide device such as MPT still finds the end of a part-filled row)."""
        rows = []
        for u in g:
            for r in rows:
                if width(r + [u], gap) <= row_max:
                    r.append(u)
                    break
            else:
                rows.append([u])
        return rows

    laid = [(kind, fill(g, 0 if kind in ("n", "p") else plan.gap)) for kind, g in groups]
    # the pfet rows' last row, when it is only a few units, goes to the end of the pair
    # row (which is narrower than the band), ahead of MS3: one row less
    (k0, p_rows), (k1, pair_rows) = laid[0], laid[1]
    if len(p_rows) > 1 and len(pair_rows) == 1:
        last = p_rows[-1]
        pr = pair_rows[0]
        merged = pr[:-1] + last + pr[-1:] if devs[pr[-1][1]].name == "MS3" else pr + last
        if width(merged, 0) <= row_max:
            laid[0] = (k0, p_rows[:-1])
            laid[1] = (k1, [merged])
    for kind, rows in laid:
        gap = 0 if kind in ("n", "p") else plan.gap
        for r in rows:
            y = plan.row([rowdev(i, n, space(r, k)) for k, (i, n) in enumerate(r)], y=y, center=0,
                         gap=gap)

    # the MIM array right of the pnp array (whose Q1 / Q2 lines are metal3)
    ybus, cap_x0 = _cap_array(cell, plan, caps, G, devs, x_left=xa + arr_w + SIDE_GAP)

    order = [p for p in ("vss", "vdd", "vref", "ibg") if p in plan.buses]
    order += [n for n in plan.buses if n not in order]
    order += [n for n in ybus if n not in order]
    # the join columns' x (as RowPlan.join places them), so the MIM buses can drop onto them
    xr = plan.extent[2] + JOIN_X
    _cap_drops(cell, plan, ybus, cap_x0, {n: xr + order.index(n) * COL_PITCH + COL_W // 2 for n in ybus})
    cols = plan.join(order, extra_x=JOIN_X)
    top_y = plan.port_pins(cell, cols, circ.ports)
    # Internal nets a bench addresses by name (the start-up bench holds a copy at the zero
    # state with .ic on them): labelled, not ports, so the extraction keeps their names and
    # the bench's .ic means the same net at sch and pex.
    for net in BENCH_NETS:
        cx, lo, hi = cols[net]
        mid = (lo + hi) // 2
        cell.label_iu(net, "metal1", cx - 32, mid - 32, cx + 32, mid + 32, port=False)
    if "spacing_cut" in faults:
        plan.spacing_cut(cell)
    res = cell.build(outdir)
    res.update(name=name, circuit=circ, plan=plan, extra=[i for i, _ in extra],
               area_um2=plan.bbox_area_um2(GRID))
    return res
