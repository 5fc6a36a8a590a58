"""The whole op-amp laid out by the tool (Magic Tcl through oxladder.signoff).

Every device comes from the generator's Circuit (names, nets, sizes), so the
layout follows the hand-sized schematic; LVS is run against that same Circuit.
Floorplan, bottom to top, symmetric about x = 0 (the "a" half left, "b" right):

  input pair (2 rows)     D A B D / D b a D, guard ring round both rows; outside the
                          ring the bias nfets (msna mbnc mbn3 mb0 | mbn3s mbn2 msd msnb)
                          flank the lower row, the CMFB tail mct (3 | 3) the upper one
  nfet row                mt/2 m5a m2a mc1 | mc2 m2b m5b mt/2
  pfet row                mc3 m3a mbp2 mbpc m4a | m4b mbp3 msp m3b mc4
  sense row               rsa chain, csa, m6a/m6b interleaved, csb, rsb chain
  Miller row              rza cca cca | ccb ccb rzb

The 100 kohm CM sense resistors are series chains of short segments (hand.RS_SEG), each
inner node one metal1 strap between neighbouring pads (_chain_pins); 140 x 145 um
(it was 179 x 247 with each sense resistor one 107 um device setting a row's height).

Nets are joined by metal1 columns at the right, except outp, whose pins all lie in the
left half: its column is at the left edge (short buses, less output load).
Any device of the Circuit the floorplan does not name goes into an extra row,
so a new generator device is laid out rather than lost (LVS would catch it).
MOS devices carry their own tap ring (guard 1, metal1 sides) with the body
routed as a net; the input pair's units have none and sit inside one ring.

Layout faults (named options): spacing_cut (DRC), net_short (outp and outn
columns bridged: LVS), cmfb_float (the CMFB sense input, mc1's gate, left
unconnected: LVS), device_missize (m5a at half finger width: LVS property
error), ring_gap (pair ring opened: ring check).
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

from oxladder.signoff import magic as M
from oxladder.signoff.place import BUS_W, COL_PITCH, COL_W, RowDevice, RowPlan, check_faults

from . import generator

FAULTS = ("spacing_cut", "net_short", "cmfb_float", "device_missize", "ring_gap")
NGEN = "sky130_fd_pr__nfet_01v8"
PGEN = "sky130_fd_pr__pfet_01v8"
GRID = 0.005


def _g(x):
    return round(round(x / GRID) * GRID, 4)


def mos_params(dev, half=False, guard=1):
    p = dev.params
    wf = _g(p["w"] / p["nf"] / (2 if half else 1))
    q = {"w": wf, "l": p["l"], "nf": p["nf"], "guard": guard, "topc": 0, "botc": 1}
    if guard:
        q.update(viagl=100, viagr=100)
    return q


def gencell_of(dev, half=False, guard=1):
    if dev.kind == "mos":
        return (NGEN if "nfet" in dev.model else PGEN), mos_params(dev, half, guard)
    if dev.kind == "res":
        return dev.model, {"l": _g(dev.params["l"]), "guard": 0}
    if dev.kind == "mim":
        return dev.model, {"w": _g(dev.params["w"]), "l": _g(dev.params["l"])}
    raise ValueError(f"{dev.name}: no layout for device kind {dev.kind}")


# floorplan: rows of (left, right) name lists; right is mirrored about x = 0.
# "NAME*" = all m copies of NAME; "~A/B" = copies of A and B interleaved.
# "=NAME" = the series chain NAME_0, NAME_1, ... (joined locally, see _chain_pins).
# Rows are balanced to about the width of the Miller-cap row (the widest that cannot split
# without another cap row): the pair tail mt moved from the bias row to the m5/mc1 row (its
# current reaches the pair through the tail column, as before), the
# two upper pfet rows merged, and the sense caps csa/csb beside m6 with the 100 kohm sense
# resistors (one 107 um resistor each, which set a 119 um row) as short chains beside them.
# "pair": the input pair's two rows inside their ring, each flanked outside the ring by
# nfets (lists per pair row, bottom first); the flanks hold what was a bias/tail row as wide
# as the block.  No flank device may share a net with the pair but vss: the pair tail mt in
# the upper flanks put its 120 uA on that row's tail bus only, a left/right source drop the
# common centroid does not cancel (extracted offset -106 uV, CMRR 70.2 dB at ff_m40C_1v98).
ROWS = [
    ("pair", [["msna", "mbnc", "mbn3", "mb0"], ["mct*L"]], [["msnb", "msd", "mbn2", "mbn3s"], ["mct*R"]]),
    ("n", ["mt*L", "m5a", "m2a", "mc1"], ["mt*R", "m5b", "m2b", "mc2"]),
    ("p", ["mc3", "m3a", "mbp2", "mbpc", "~m4a/m4b"], ["mc4", "m3b", "msp", "mbp3", "~m4b/m4a"]),
    ("c", ["=rsa", "csa", "~m6a/m6b"], ["=rsb", "csb", "~m6b/m6a"]),
    ("r", ["=rx1", "rza*", "cca*"], ["rzb*", "ccb*"]),
]
RES_GAP = 160       # 0.8 um between resistor segments (as the bandgap's chains)
FLANK_SPACE = 460   # pair bbox to a flank device: the ring's centre line 0.8 um out, 1.5 um clear beyond


DUMMY_NF = 2


def lvs_circuit(inputs=None):
    """The generator's Circuit plus the layout-only dummies of the input pair
    (four nf=2 units at the pair's finger width and length, every terminal on
    vss, merged by netgen into one device).  Everything else is compared
    against the generator's devices unchanged."""
    import copy
    c = copy.deepcopy(generator.generate(inputs))
    d = {x.name: x for x in c.devices}
    p = d["m1a"].params
    wf = _g(p["w"] / p["nf"])
    if "mdum" not in d:
        c.nfet("mdum", "vss", "vss", "vss", "vss", w=4 * DUMMY_NF * wf, l=p["l"], nf=4 * DUMMY_NF)
    return c


def _chain_pins(row, nets_of, devs):
    """Series resistor chains in a row: runs of adjacent resistors where each shares a net
    with the next.  They snake: neighbours j, j+1 share their top pads for even j and their
    bottom pads for odd j, so each inner node is one short metal1 strap between two pads
    (no bus, no column).  Returns ({inst: RowDevice pin kwargs}, [(inst, inst, 'top'|'bot')])."""
    pins, joins = {}, []
    runs, cur = [], []
    for inst, n in row:
        if devs[n].kind == "res" and cur and set(nets_of[cur[-1][1]].values()) & set(nets_of[n].values()) - {"vss"}:
            cur.append((inst, n))
            continue
        if len(cur) > 1:
            runs.append(cur)
        cur = [(inst, n)] if devs[n].kind == "res" else []
    if len(cur) > 1:
        runs.append(cur)
    for run in runs:
        nets = [(nets_of[n]["p"], nets_of[n]["n"]) for _, n in run]
        shared = []
        for a, b in zip(nets, nets[1:]):
            c = set(a) & set(b)
            if len(c) != 1:
                raise ValueError(f"resistor chain {[i for i, _ in run]}: neighbours share {sorted(c)}")
            shared.append(c.pop())
        outer0 = [x for x in nets[0] if x != shared[0]][0]
        outer1 = [x for x in nets[-1] if x != shared[-1]][0]
        c = [outer0] + shared + [outer1]          # c[j] .. c[j+1]: the nets of position j
        last = len(run) - 1
        for j, (inst, _) in enumerate(run):
            lo_, hi_ = (c[j], c[j + 1]) if j % 2 == 0 else (c[j + 1], c[j])
            op = set()
            # the pad holding a shared net is joined locally, not routed
            if not (j == 0 and j % 2 == 0) and not (j == last and j % 2 == 1):
                op.add("p")
            if not (j == last and j % 2 == 0):
                op.add("n")
            pins[inst] = dict(p=lo_, n=hi_, open_pins=tuple(sorted(op)), space_before=RES_GAP if j else 0)
        for j in range(last):
            joins.append((run[j][0], run[j + 1][0], "top" if j % 2 == 0 else "bot"))
    return pins, joins


def _chain_joins(cell, plan, joins):
    """Metal1 straps between the pads of neighbouring chain segments (see _chain_pins)."""
    from oxladder.signoff.place import _clusters
    for a, b, where in joins:
        pads = []
        for inst in (a, b):
            pl = plan.devices[inst]
            cl = sorted(_clusters(pl.geom.local("metal1") + pl.geom.local("viali")), key=lambda q: q[1])
            q = cl[-1] if where == "top" else cl[0]
            pads.append((q[0] + pl.x, q[1] + pl.y, q[2] + pl.x, q[3] + pl.y))
        (ax1, ay1, ax2, ay2), (bx1, by1, bx2, by2) = pads
        y1, y2 = max(ay1, by1), min(ay2, by2)
        if y2 - y1 < 28:
            raise ValueError(f"chain pads {a} / {b} do not line up")
        cell.paint_iu("metal1", min(ax1, bx1), y1, max(ax2, bx2), y2)


SUPPLY_NETS = ("vss", "vdd")
STRAP_W = 120       # metal3 strap over a supply bus: 0.6 um (the bus pitch, so it never overlaps a neighbour)


def _supply_straps(cell, plan, cols, order, top_y):
    """Low-resistance supplies.  The shared router's 0.32 um metal2 buses and metal1 columns
    put tens of ohms in vss and vdd (m5a's 240 uA crossed the whole row to the right-hand
    column): the extraction lost 9-16 dB of PSRR at ss_125C_1v62 to that common impedance
    (56.9/59.3 dB; 67.4/67.0 dB with the vss and vdd wiring resistance shorted, measured).
    Each vss/vdd bus gets a 0.6 um metal3 strap on top of it, via2 at every device stub, and
    each of the two columns a metal4 strap (~0.9 um) joined to every strap by via2 + via3.
    The metal4 runs on up to the pin row and drops to the port's metal1 there: vss has no bus
    above the nfet rows, so without it every vss ampere came down ~100 um of the 0.32 um metal1
    column from the pin (60 mV at ss_125C_1v62; vdd 41 mV, measured in the extraction)."""
    xr = cols[order[0]][0] - COL_W // 2           # left edge of the first (vss) column
    for k, net in enumerate(SUPPLY_NETS):
        if net not in cols or net not in plan.buses:
            continue
        cx, lo, hi = cols[net]
        for by in sorted({yy for yy, _ in plan.buses[net]}):
            xs = sorted({xx for yy, xx in plan.buses[net] if yy == by})
            cell.paint_iu("metal3", xs[0] - 40, by - STRAP_W // 2, cx + 50, by + STRAP_W // 2)
            for xx in xs:
                cell.via2_iu(xx, by)
            cell.via2_iu(cx, by)
            cell.paint_iu("metal4", cx - 40, by - 40, cx + 40, by + 40)
            cell.paint_iu("via3", cx - 32, by - 32, cx + 32, by + 32)
        # vertical metal4: vss widened to the left (towards the block, 0.4 um clear of it),
        # vdd to the right over the other (metal1) columns
        if k == 0:
            x1, x2 = xr - 120, cx + 40
        else:
            x1, x2 = cx - 40, cx + 40 + COL_PITCH
        yp = top_y + 170 * k                      # the two pin stacks staggered (metal3 spacing)
        cell.paint_iu("metal1", cx - 32, top_y, cx + 32, yp + 32)
        cell.via1_iu(cx, yp)
        cell.via2_iu(cx, yp)
        cell.paint_iu("metal3", cx - 50, yp - 50, cx + 50, yp + 50)
        cell.paint_iu("via3", cx - 32, yp - 32, cx + 32, yp + 32)
        cell.paint_iu("metal4", x1, lo - 40, x2, max(hi, yp) + 40)


def layout(outdir: Path, inputs=None, faults=(), name=None) -> dict:
    check_faults("op-amp", faults, FAULTS)
    outdir = Path(outdir)
    circ = generator.generate(inputs)
    name = name or circ.name
    devs = {d.name: d for d in circ.devices}
    nets_of = {d.name: dict(d.pins) for d in circ.devices}

    def copies(n):
        return int(devs[n].params.get("m", 1))

    def _chain(prefix):
        segs = [n for n in devs if n.startswith(prefix + "_") and n[len(prefix) + 1:].isdigit()]
        return sorted(segs, key=lambda n: int(n[len(prefix) + 1:]))

    # ---- resolve the floorplan into rows of (instance name, device name, half?)
    used = {}
    rows = []

    def take(tok, side):
        out = []
        if tok.startswith("~"):
            a, b = tok[1:].split("/")
            half_a = copies(a) // 2 if side == "L" else copies(a) - copies(a) // 2
            half_b = copies(b) // 2 if side == "L" else copies(b) - copies(b) // 2
            seq = []
            for i in range(max(half_a, half_b)):
                if i < half_a:
                    seq.append(a)
                if i < half_b:
                    seq.append(b)
            for n in seq:
                k = used.get(n, 0)
                used[n] = k + 1
                out.append((f"{n}_{k}", n))
            return out
        if tok.startswith("="):
            for n in _chain(tok[1:]):
                used[n] = used.get(n, 0) + 1
                out.append((f"{n}_0", n))
            return out
        n, star = (tok.split("*")[0], tok.split("*")[1] if "*" in tok else None)
        if n not in devs:
            return out
        m = copies(n)
        if star is None or star == "":
            cnt = m if star == "" else 1
            if star is None and m != 1:
                cnt = m
        elif star == "L":
            cnt = m // 2
        else:
            cnt = m - m // 2
        for _ in range(cnt):
            k = used.get(n, 0)
            used[n] = k + 1
            out.append((f"{n}_{k}", n))
        return out

    for kind, left, right in ROWS:
        if kind == "pair":
            fl = []
            for lt, rt in zip(left, right):
                fl.append(([x for t in lt for x in take(t, "L")], [x for t in rt for x in take(t, "R")][::-1]))
            rows.append(("pair", fl))
            continue
        L = [x for t in left for x in take(t, "L")]
        R = [x for t in right for x in take(t, "R")]
        rows.append((kind, L + R[::-1]))
    pair_names = ("m1a", "m1b")
    for n in pair_names:
        used[n] = devs[n].params["m"] if n in devs else 0
    extra = []
    for n, d in devs.items():
        left_over = copies(n) - used.get(n, 0)
        for k in range(left_over):
            extra.append((f"{n}_{used.get(n, 0) + k}", n))
    if extra:
        rows.append(("extra", extra))

    # ---- probe every distinct generated cell once
    want = {}
    for kind, r in rows:
        for inst, n in (r if kind != "pair" else [u for a, b in r for u in a + b]):
            half = "device_missize" in faults and n == "m5a"
            want[(n, half)] = gencell_of(devs[n], half=half)
    p1 = devs["m1a"].params
    nf = p1["nf"]
    nhi, nlo = (nf + 1) // 2, nf // 2
    wf1 = _g(p1["w"] / nf)
    pairp = lambda k: {"w": wf1, "l": p1["l"], "nf": k, "guard": 0, "topc": 0, "botc": 1}  # noqa: E731
    keys = list(want)
    geoms = M.probe([want[k] for k in keys] + [(NGEN, pairp(nhi)), (NGEN, pairp(nlo)), (NGEN, pairp(DUMMY_NF))],
                    outdir / "probe")
    G = dict(zip(keys, geoms[:len(keys)]))
    g_hi, g_lo, g_dum = geoms[len(keys):]

    def rowdev(inst, n):
        d = devs[n]
        nets = nets_of[n]
        half = "device_missize" in faults and n == "m5a"
        geom = G[(n, half)]
        if d.kind == "mos":
            op = ("g",) if ("cmfb_float" in faults and n == "mc1") else ()
            return RowDevice(inst, geom, d=nets["d"], g=nets["g"], s=nets["s"], b=nets["b"], open_pins=op)
        if d.kind == "res":
            if inst in chain_pins:
                return RowDevice(inst, geom, **chain_pins[inst])
            return RowDevice(inst, geom, p=nets["p"], n=nets["n"])
        return RowDevice(inst, geom, c0=nets["c0"], c1=nets["c1"])

    cell = M.Cell(name)
    plan = RowPlan(cell)
    y = 0
    ring = None
    chain_pins = {}
    for kind, r in rows:
        if kind == "pair":
            a, b = nets_of["m1a"], nets_of["m1b"]
            A = dict(d=a["d"], g=a["g"], s=a["s"])
            B = dict(d=b["d"], g=b["g"], s=b["s"])
            V = dict(d="vss", g="vss", s="vss")
            y0 = y + 300
            core = ([RowDevice("XD0", g_dum, **V), RowDevice("m1a_0", g_hi, **A),
                     RowDevice("m1b_0", g_hi, **B), RowDevice("XD1", g_dum, **V)],
                    [RowDevice("XD2", g_dum, **V), RowDevice("m1b_1", g_lo, **B),
                     RowDevice("m1a_1", g_lo, **A), RowDevice("XD3", g_dum, **V)])
            yy = y0
            for k, pr in enumerate(core):
                fl_l, fl_r = r[k] if k < len(r) else ([], [])
                L_ = [rowdev(i, n) for i, n in fl_l]
                R_ = [rowdev(i, n) for i, n in fl_r]
                if L_:
                    pr[0] = replace(pr[0], space_before=FLANK_SPACE)
                if R_:
                    R_[0] = replace(R_[0], space_before=FLANK_SPACE)
                # centred so that the pair itself sits on x = 0 whatever the flanks' widths
                wl = RowPlan.width(L_, plan.gap) + plan.gap if L_ else 0
                wr = RowPlan.width(R_, plan.gap) + plan.gap if R_ else 0
                yy = plan.row(L_ + pr + R_, y=yy, center=(wr - wl) // 2)
            y2 = yy
            pd = [plan.devices[n] for n in ("XD0", "XD1", "XD2", "XD3")]
            x1 = min(q.x for q in pd) - 160
            x2 = max(q.x + q.geom.size[0] for q in pd) + 160
            if abs(x1 + x2) > 2:
                raise ValueError(f"op-amp pair off the axis: ring x {x1} .. {x2}")
            ring = (x1, y0 - 160, x2, y2 - plan.row_space + 160)
            y = plan.vss_ring(cell, ring, gap="ring_gap" in faults)
            plan._grow(x1 - 100, y0 - 260, x2 + 100, ring[3] + 100)     # the ring's own width
            continue
        chain_pins, joins = _chain_pins(r, nets_of, devs)
        rd = [rowdev(i, n) for i, n in r]
        gap = {"n": 0, "p": 0, "c": 0}.get(kind)
        y = plan.row(rd, y=y, center=0, gap=gap, mim_local=kind in ("c", "r"))
        _chain_joins(cell, plan, joins)

    # ---- join: ports first, outp/outn side by side
    # outp: every outp pin sits in the left ("a") half, so its buses go to a column of its own
    # at the LEFT edge instead of crossing the whole block to the right-hand columns (the
    # extracted output load was 330-400 fF above the schematic, most of it these buses)
    left_bus = plan.buses.pop("outp") if "outp" in plan.buses else None
    order = [p for p in ("vss", "vdd", "ibias", "vcm", "inp", "inn", "outn") if p in plan.buses]
    order += [n for n in plan.buses if n not in order]
    cols = plan.join(order)
    if left_bus:
        plan.buses["outp"] = left_bus
        cx = plan.extent[0] - 200 - COL_W // 2
        ys = sorted({yy for yy, _ in left_bus})
        for by in ys:
            xs = [xx for yy, xx in left_bus if yy == by]
            cell.paint_iu("metal2", cx, by - BUS_W // 2, max(xs) + 32, by + BUS_W // 2)
            cell.via1_iu(cx, by)
        cell.paint_iu("metal1", cx - COL_W // 2, ys[0] - 32, cx + COL_W // 2, ys[-1] + 32)
        cols["outp"] = (cx, ys[0], ys[-1])
        plan._grow(cx - COL_W // 2 - 200, plan.extent[1], plan.extent[2], plan.extent[3])
    top_y = plan.port_pins(cell, cols, circ.ports)
    _supply_straps(cell, plan, cols, order, top_y)
    if "net_short" in faults:
        plan.short_ports(cell, cols, "outp", "outn", top_y)
    if "spacing_cut" in faults:
        plan.spacing_cut(cell)
    res = cell.build(outdir)
    res.update(name=name, circuit=lvs_circuit(inputs), extra=[i for i, _ in extra], ring=ring, plan=plan,
               area_um2=plan.bbox_area_um2(GRID))
    return res
