"""Generic placement and two-metal routing of kit MOS devices in rows.

Used by block layout writers; knows only kit device geometry (from
:func:`oxladder.signoff.magic.probe`), never a block.  All numbers here are
Magic internal units (5 nm).

Routing style (Manhattan, two metals):
- each row's source/drain strips (metal1, from the generator) are extended up
  to metal2 buses above the row, one bus per net, with a via1 on the bus;
- each device's gate contacts (generated at the bottom only, ``botc 1 topc 0``)
  are strapped with metal1 and taken down to metal2 gate buses below the row;
- every net's buses are joined by a vertical metal1 column at the right,
  one column per net; the column is where the port label goes.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

from .magic import Cell, DeviceGeom, Placed

BUS_W = 64          # metal2 bus width (0.32 um: a via1 pad)
BUS_PITCH = 120     # 0.60 um
COL_W = 64          # metal1 join column width
COL_PITCH = 150
CLEAR = 80          # metal1 clearance from generated metal to the first bus pad


def _clusters(rects):
    """Merge touching rects; return bounding boxes of the groups."""
    groups = []
    for r in rects:
        hit = [g for g in groups if any(not (r[2] < q[0] or q[2] < r[0] or r[3] < q[1] or q[3] < r[1]) for q in g)]
        new = [r]
        for g in hit:
            new += g
            groups.remove(g)
        groups.append(new)
    return [(min(q[0] for q in g), min(q[1] for q in g), max(q[2] for q in g), max(q[3] for q in g)) for g in groups]


@dataclass
class MosPins:
    strips: list        # s/d metal1 strips, left to right (local coords)
    gates: list         # gate contact metal1 pads (local coords)
    body: list = field(default_factory=list)   # guard-ring metal1 strips (guard 1, viagl/viagr)
    top_gates: list = field(default_factory=list)   # gate pads above the diffusion (alternating contacts)
    poly_bar: list = field(default_factory=list)    # poly pieces joining every finger at the bottom


DIFF_LAYERS = ("ndiff", "pdiff", "ndiffc", "pdiffc", "nmos", "pmos")


def mos_pins(geom: DeviceGeom) -> MosPins:
    cl = _clusters(geom.local("metal1") + geom.local("viali"))
    diff = [r for layer in DIFF_LAYERS for r in geom.local(layer)]
    dx1, dx2 = min(r[0] for r in diff), max(r[2] for r in diff)
    dy1, dy2 = min(r[1] for r in diff), max(r[3] for r in diff)

    def inside_x(c):
        return dx1 <= (c[0] + c[2]) // 2 <= dx2
    strips = sorted([c for c in cl if inside_x(c) and c[1] < dy2 and c[3] > dy1], key=lambda c: c[0])
    body = sorted([c for c in cl if not inside_x(c) and (c[3] - c[1]) > 2 * (c[2] - c[0])], key=lambda c: c[0])
    if not strips:
        raise ValueError(f"{geom.gencell} {geom.params}: no source/drain strips found")
    gates = sorted([c for c in cl if inside_x(c) and c[3] <= dy1], key=lambda c: c[0])
    if not gates:
        raise ValueError(f"{geom.gencell}: no gate contacts below the device (use botc 1 topc 0)")
    top_gates = sorted([c for c in cl if inside_x(c) and c[1] >= dy2], key=lambda c: c[0])
    bar = []
    if top_gates:
        # the kit forces alternating top/bottom gate contacts when L is short (nf > 1):
        # join every finger's poly at the bottom with poly pieces between the contact pads
        cont = [r for r in geom.local("polycont") if r[3] <= dy1]
        poly = geom.local("poly")
        pads = sorted(_clusters([q for q in poly if q[3] <= dy1 and any(
            not (q[2] < c[0] or c[2] < q[0] or q[3] < c[1] or c[3] < q[1]) for c in cont)]),
            key=lambda c: c[0])
        fingers = [r for layer in ("nmos", "pmos") for r in geom.local(layer)]
        fx2 = max(r[2] for r in fingers)
        py1, py2 = min(r[1] for r in cont) - 16, max(r[3] for r in cont) + 16   # the pads' poly
        # fingers contacted at the top end below the diffusion in a short stub: reach up into it
        stubs = [q for q in poly if q[3] <= dy1 and q[1] >= py2 - 4 and not any(
            q[0] < c[2] + 16 and c[0] - 16 < q[2] for c in cont)]
        if stubs:
            py2 = max(py2, min(q[1] for q in stubs) + 4)
        bar.append((pads[0][0], py1, max(fx2, pads[-1][2]), py2))
    return MosPins(strips, gates, body, top_gates, bar)


@dataclass
class RowDevice:
    """A device in a row.  MOS: d g s (b when it has guard strips).
    res_high_po: p (bottom pad, routed down) and n (top pad, routed up).
    cap_mim_m3_1: c0 (top plate, metal4, routed up) and c1 (bottom plate, metal3, routed down)."""
    name: str
    geom: DeviceGeom
    d: str = ""
    g: str = ""
    s: str = ""
    b: str = ""                 # body net, routed only when the device has guard strips
    open_pins: tuple = ()       # fault planting: pins left unconnected ("d", "g", "s", "b", "p", ...)
    p: str = ""
    n: str = ""
    c0: str = ""
    c1: str = ""
    space_before: int = 0       # extra gap before this device in its row (e.g. nfet | pfet wells)

    @property
    def kind(self):
        g = self.geom.gencell
        if "res_" in g:
            return "res"
        if "cap_mim" in g:
            return "mim"
        return "mos"


STACK_UP = 400      # mim: top-plate via stack this far above the cap's bbox (2 um)
STACK_DN = 320      # mim: bottom-plate via stack this far below it (1.6 um, capm.11)
MIM_GAP = 300       # 1.5 um between cap bboxes: capm.11 keeps unrelated metal3 1.34 um from a cap


def _terminals(d: RowDevice):
    """[(x, y, 'up'|'down', net, pin)] relative to the bbox lower-left; the stub
    starts at (x, y) on metal1.  Plus a list of (layer, rect) to paint first."""
    g = d.geom
    W, H = g.size
    out, paint = [], []
    if d.kind == "mos":
        p = mos_pins(g)
        # with top gate pads, each strip hops over them on metal2 (via1 on the strip top,
        # via1 again 0.14 um above the pads) and goes on up in metal1 from there
        y_hop = max(q[3] for q in p.top_gates) + 28 + 32 if p.top_gates else None
        for r in p.poly_bar:
            paint.append(("poly", r))
        if p.top_gates:     # strap the top pads (each alone is below the metal1 minimum area)
            paint.append(("metal1", (min(q[0] for q in p.top_gates), min(q[1] for q in p.top_gates),
                                     max(q[2] for q in p.top_gates), max(q[3] for q in p.top_gates))))
        for k, s in enumerate(p.strips):
            net, pin = (d.s, "s") if k % 2 == 0 else (d.d, "d")
            cx = (s[0] + s[2]) // 2
            if y_hop is None:
                out.append((cx, s[3] - 10, "up", net, pin, s[2] - s[0]))
                continue
            if pin in d.open_pins:
                continue
            yv = s[3] - 32
            paint += [("metal1", (cx - 32, yv - 32, cx + 32, yv + 32)),
                      ("via1", (cx - 26, yv - 26, cx + 26, yv + 26)),
                      ("metal2", (cx - 32, yv - 32, cx + 32, y_hop + 32)),
                      ("via1", (cx - 26, y_hop - 26, cx + 26, y_hop + 26)),
                      ("metal1", (cx - 32, y_hop - 32, cx + 32, y_hop + 32))]
            out.append((cx, y_hop, "up", net, pin, s[2] - s[0]))
        if p.body and not d.b:
            raise ValueError(f"{d.name}: device has guard strips but no body net")
        for s in p.body:
            out.append(((s[0] + s[2]) // 2, s[3] - 10, "up", d.b, "b", s[2] - s[0]))
        gx1, gx2 = min(q[0] for q in p.gates), max(q[2] for q in p.gates)
        gy1, gy2 = min(q[1] for q in p.gates), max(q[3] for q in p.gates)
        paint.append(("metal1", (gx1, gy1, gx2, gy2)))
        out.append(((gx1 + gx2) // 2, gy2, "down", d.g, "g", 46))
    elif d.kind == "res":
        pads = sorted(_clusters(g.local("metal1") + g.local("viali")), key=lambda c: c[1])
        if len(pads) != 2:
            raise ValueError(f"{d.name}: expected two resistor pads, found {len(pads)}")
        lo, hi = pads
        out.append(((lo[0] + lo[2]) // 2, lo[3], "down", d.p, "p", min(46, lo[2] - lo[0])))
        out.append(((hi[0] + hi[2]) // 2, hi[1], "up", d.n, "n", min(46, hi[2] - hi[0])))
    else:
        top = _clusters(g.local("metal4"))
        plate = max(top, key=lambda c: (c[2] - c[0]) * (c[3] - c[1]))
        cx = (plate[0] + plate[2]) // 2
        yu = H + STACK_UP
        paint.append(("metal4", (cx - 40, plate[3] - 40, cx + 40, yu + 40)))
        paint += _stack(cx, yu, top_layer=4)
        out.append((cx, yu, "up", d.c0, "c0", 46))
        # bottom plate: through the generator's own metal4 strip tied to metal3
        # (parent metal3 next to the cap would count as unrelated, capm.11)
        strip = min(top, key=lambda c: (c[2] - c[0]) * (c[3] - c[1]))
        bx = (strip[0] + strip[2]) // 2
        yd = -STACK_DN
        paint.append(("metal4", (bx - 40, yd - 40, bx + 40, strip[1] + 40)))
        paint += _stack(bx, yd, top_layer=4)
        out.append((bx, yd, "down", d.c1, "c1", 46))
    return out, paint


def _stack(cx, cy, top_layer):
    """Via stack from metal<top_layer> down to metal1 at (cx, cy): pads 0.40 um."""
    r = []
    if top_layer >= 4:
        r += [("metal4", (cx - 40, cy - 40, cx + 40, cy + 40)), ("via3", (cx - 32, cy - 32, cx + 32, cy + 32))]
    r += [("metal3", (cx - 50, cy - 50, cx + 50, cy + 50)), ("via2", (cx - 28, cy - 28, cx + 28, cy + 28)),
          ("metal2", (cx - 40, cy - 40, cx + 40, cy + 40)), ("via1", (cx - 26, cy - 26, cx + 26, cy + 26)),
          ("metal1", (cx - 32, cy - 32, cx + 32, cy + 32))]
    return r


@dataclass
class RowPlan:
    cell: Cell
    x0: int = 0
    y0: int = 0
    gap: int = 100                      # bbox-to-bbox gap between devices (0.5 um)
    row_space: int = 60
    bus_pitch: int = BUS_PITCH          # metal2 bus centre to centre (>= 0.46 um: 0.32 pads, met2.2)
    clear: int = CLEAR                  # device metal to the nearest bus pad
    buses: dict = field(default_factory=dict)       # net -> [(y, x)]
    devices: dict = field(default_factory=dict)     # name -> Placed
    rows: list = field(default_factory=list)        # (x1, y1, x2, y2) of each row
    extent: list = field(default_factory=lambda: [None, None, None, None])

    def _grow(self, x1, y1, x2, y2):
        e = self.extent
        self.extent = [x1 if e[0] is None else min(e[0], x1), y1 if e[1] is None else min(e[1], y1),
                       x2 if e[2] is None else max(e[2], x2), y2 if e[3] is None else max(e[3], y2)]

    @staticmethod
    def width(devs: list, gap: int) -> int:
        return (sum(d.geom.size[0] for d in devs) + gap * (len(devs) - 1)
                + sum(getattr(d, "space_before", 0) for d in devs[1:]))

    def port_pins(self, cell, cols: dict, ports) -> int:
        """Carry each port's metal1 column up past the block and label it there, in a row
        at the top edge.  Returns that row's y (internal units)."""
        top_y = self.extent[3] + 200
        for net in ports:
            if net not in cols:
                raise ValueError(f"port {net} has no metal in the layout")
            cx, lo, hi = cols[net]
            cell.paint_iu("metal1", cx - 32, hi, cx + 32, top_y + 32)
            cell.label_iu(net, "metal1", cx - 32, top_y - 32, cx + 32, top_y + 32)
        return top_y

    def short_ports(self, cell, cols: dict, a: str, b: str, top_y: int):
        """Layout fault net_short: a metal1 bar joining two port columns at the pin row."""
        xa, xb = cols[a][0], cols[b][0]
        cell.paint_iu("metal1", min(xa, xb), top_y - 32, max(xa, xb), top_y + 32)

    def spacing_cut(self, cell):
        """Layout fault spacing_cut: a metal2 stub 70 nm from the lowest vss bus's end
        (met2 spacing is 140 nm), so both DRC tools must flag it."""
        by = min(yy for yy, _ in self.buses["vss"])
        bx = min(xx for yy, xx in self.buses["vss"] if yy == by) - 32
        cell.paint_iu("metal2", bx - 14 - 80, by - BUS_W // 2, bx - 14, by + 48)

    def bbox_area_um2(self, grid_um: float) -> float:
        """Area of the placed extent plus the pin row above it."""
        x1, y1, x2, y2 = self.extent
        return (x2 - x1) * (y2 - y1 + 200) * grid_um * grid_um

    def vss_ring(self, cell, ring: tuple, gap: bool = False) -> int:
        """A tap guard ring on `ring` (internal units), tied to vss where the
        rows' vss buses cross its right side; `gap` plants the ring_gap fault
        (a break in the top side).  Returns the y just above the ring."""
        gaps = []
        if gap:
            cx = (ring[0] + ring[2]) // 2
            gaps = [(cx - 100, ring[3] - 60, cx + 100, ring[3] + 60)]
        cell.guard_ring_iu(*ring, gaps=gaps)
        for by in sorted({yy for yy, _ in self.buses["vss"] if ring[1] < yy < ring[3]}):
            cell.mcon_iu(ring[2], by)
            cell.via1_iu(ring[2], by)
            self.buses["vss"].append((by, ring[2]))
        return ring[3] + 300

    def row(self, devs: list, y: int | None = None, gap: int | None = None, center: int | None = None,
            mim_local: bool = False, share: tuple = (), xs: dict | None = None, padded: tuple = (),
            pad_extra: int = 0):
        """Place one row of RowDevice left to right (centred on x=center if given),
        with the 'down' terminals (gates, resistor bottoms, cap bottom plates) on
        metal2 buses below and the 'up' ones on buses above; returns the y above
        the row's top bus.  A row holding a MIM spaces every device MIM_GAP apart;
        with ``mim_local`` only the gaps beside a MIM widen to MIM_GAP.
        share: nets each local to one device of the row (their metal2 pieces never
        meet), which all take one bus height, the first one's.
        xs: {device: x} explicit lower-left x per device (else packed left to right).
        padded, pad_extra: buses of these nets get pad_extra more room on each side."""
        c = self.cell
        y = self.y0 if y is None else y
        gap = self.gap if gap is None else gap
        if any(d.kind == "mim" for d in devs):
            if mim_local:
                devs = [d if k == 0 or (d.kind != "mim" and devs[k - 1].kind != "mim") else
                        replace(d, space_before=d.space_before + max(0, MIM_GAP - gap))
                        for k, d in enumerate(devs)]
            else:
                gap = max(gap, MIM_GAP)
        terms = [_terminals(d) for d in devs]
        # open pins (left unconnected, or joined locally by the caller) get no bus level
        down_nets = list(dict.fromkeys(t[3] for d, (tl, _) in zip(devs, terms) for t in tl
                                       if t[2] == "down" and t[4] not in d.open_pins))
        up_nets = list(dict.fromkeys(t[3] for d, (tl, _) in zip(devs, terms) for t in tl
                                     if t[2] == "up" and t[4] not in d.open_pins))
        for d, (tl, _) in zip(devs, terms):
            for t in tl:
                if not t[3]:
                    raise ValueError(f"{d.name}: pin {t[4]} has no net")
        for nets in (down_nets, up_nets):
            for n in share:
                owners = {d.name for d, (tl, _) in zip(devs, terms) for t in tl if t[3] == n}
                if len(owners) > 1:
                    raise ValueError(f"shared bus net {n} on more than one device: {sorted(owners)}")
        def slots(nets):
            """{net: offset of its bus from the first one} and the last offset: buses
            `bus_pitch` apart, `pad_extra` more beside a net in `padded` (via2 pads)."""
            first = next((n for n in nets if n in share), None)
            keys = [n for n in nets if n not in share or n == first]
            off, acc = {}, 0
            for i, n in enumerate(keys):
                if i:
                    acc += self.bus_pitch + (pad_extra if n in padded or keys[i - 1] in padded else 0)
                off[n] = acc
            return {n: off[first if n in share else n] for n in nets}, acc
        dslot, dspan = slots(down_nets)
        uslot, _ = slots(up_nets)
        down_bus = {n: y + BUS_W // 2 + dspan - dslot[n] for n in down_nets}
        low = min([t[1] - 32 for tl, _ in terms for t in tl if t[2] == "down"] + [0])
        dev_y = y + (dspan + self.bus_pitch if down_nets else 0) + self.clear - low
        x = self.x0 if center is None else center - self.width(devs, gap) // 2
        x_start = x
        placed = []
        for k, d in enumerate(devs):
            if k:
                x += d.space_before
            if xs is not None:
                x = xs[d.name]
            pl = c.device(d.name, d.geom, x * 0.005, dev_y * 0.005)
            placed.append(pl)
            self.devices[d.name] = pl
            x += d.geom.size[0] + gap
        high = max(pl.y + max([t[1] + 32 for t in tl if t[2] == "up"] + [pl.geom.size[1]])
                   for pl, (tl, _) in zip(placed, terms))
        ub_y0 = high + self.clear + BUS_W // 2
        up_bus = {n: ub_y0 + uslot[n] for n in up_nets}
        for d, (tl, paint), pl in zip(devs, terms, placed):
            for layer, r in paint:
                c.paint_iu(layer, r[0] + pl.x, r[1] + pl.y, r[2] + pl.x, r[3] + pl.y)
            for tx, ty, direction, net, pin, w in tl:
                if pin in d.open_pins:
                    continue
                cx, cy = tx + pl.x, ty + pl.y
                by = up_bus[net] if direction == "up" else down_bus[net]
                c.paint_iu("metal1", cx - w // 2, cy, cx + w - w // 2, by)
                c.via1_iu(cx, by)
                self._bus(net, by, cx)
        top = (max(up_bus.values()) + BUS_W // 2) if up_bus else high
        if xs is not None:
            x_start = min(pl.x for pl in placed)
            x = max(pl.x + pl.geom.size[0] for pl in placed) + gap
        self.rows.append((x_start, y, x - gap, top))
        self._grow(x_start, y, x - gap, top)
        return top + self.row_space

    def _bus(self, net, y, x):
        self.buses.setdefault(net, []).append((y, x))

    def join(self, order: list | None = None, extra_x: int = 200, pitch: int = COL_PITCH):
        """Draw each net's metal2 buses and the metal1 column joining them at the
        right (columns ``pitch`` apart, at least COL_W + 28: met1 spacing 0.14 um);
        returns {net: (column x, y low, y high)}."""
        c = self.cell
        if pitch < COL_W + 28:
            raise ValueError(f"join: column pitch {pitch} below metal1 width + spacing")
        nets = order or list(self.buses)
        xr = self.extent[2] + extra_x
        cols = {}
        missing = set(self.buses) - set(nets)
        if missing:
            raise ValueError(f"nets with buses but no column: {sorted(missing)}")
        for i, net in enumerate(nets):
            cx = xr + i * pitch + COL_W // 2
            ys = sorted({y for y, _ in self.buses[net]})
            for by in ys:
                xs = [x for y, x in self.buses[net] if y == by]
                c.paint_iu("metal2", min(xs) - 32, by - BUS_W // 2, cx, by + BUS_W // 2)
                c.via1_iu(cx, by)
            cols[net] = (cx, ys[0], ys[-1])
            c.paint_iu("metal1", cx - COL_W // 2, ys[0] - 32, cx + COL_W // 2, ys[-1] + 32)
        self._grow(self.extent[0], self.extent[1], xr + len(nets) * pitch, self.extent[3])
        return cols


NGEN = "sky130_fd_pr__nfet_01v8"
PGEN = "sky130_fd_pr__pfet_01v8"


def row_gencell(dev):
    """The kit generator call of one device unit for a row layout (MOS with its own tap ring,
    gate contacts at the bottom; resistor without guard; MIM), sizes on the 5 nm grid.
    Bandgap and top glue draw with it, so a cell both draw has one name and one content."""
    g = lambda x: round(round(x / 0.005) * 0.005, 4)   # noqa: E731
    p = dev.params
    if dev.kind == "mos":
        gen = NGEN if "nfet" in dev.model else PGEN
        return gen, {"w": g(p["w"] / p["nf"]), "l": p["l"], "nf": p["nf"], "guard": 1,
                     "topc": 0, "botc": 1, "viagl": 100, "viagr": 100}
    if dev.kind == "res":
        return dev.model, {"l": g(p["l"]), "guard": 0}
    if dev.kind == "mim":
        return dev.model, {"w": g(p["w"]), "l": g(p["l"])}
    raise ValueError(f"{dev.name}: no row layout for device kind {dev.kind}")


RES_GAP = 160            # 0.8 um between resistor segments (res_block)


def res_width(chains, G) -> int:
    """Width (internal units) of a res_block of these chains."""
    segs = [n for ch in chains for _, n in ch]
    return sum(G[n].size[0] for n in segs) + RES_GAP * (len(segs) - 1)



def res_block(cell, plan, chains, G, devs, y0, open_inst=None, x0=None, space_after=100):
    """Resistor chains placed side by side from x = -width/2 at y0, each chain's
    segments joined locally: top pad of segment i -> metal2 over the gap ->
    bottom pad of segment i+1 (no bus per internal node).  Chain ends go to
    metal2 bus levels of their own (one per net, below or above the row), which
    RowPlan.join takes to the net columns.  ``x0``: the block's left edge (default:
    centred on x = 0); ``open_inst``: a segment left off its nets (fault planting);
    ``space_after``: room above the block (100: the next row's lowest metal is a metal2
    bus, 0.5 um > met2.2).  Returns the y above the block.  (Bandgap and top glue.)"""
    gap = RES_GAP
    segs = [(inst, n) for ch in chains for inst, n in ch]
    width = res_width(chains, G)
    lo_nets, hi_nets = [], []
    for ch in chains:
        p0 = dict(devs[ch[0][1]].pins)["p"]
        n1 = dict(devs[ch[-1][1]].pins)["n"]
        if p0 not in lo_nets:
            lo_nets.append(p0)
        if n1 not in hi_nets:
            hi_nets.append(n1)
    pitch = 120
    y_lo_bus = {n: y0 + 32 + k * pitch for k, n in enumerate(lo_nets)}
    yB = y0 + 32 + len(lo_nets) * pitch
    dev_y = yB + 32 + 160
    h = max(G[n].size[1] for _, n in segs)
    yT = dev_y + h + 160
    y_hi_bus = {n: yT + pitch + k * pitch for k, n in enumerate(hi_nets)}
    x = -width // 2 if x0 is None else x0
    xl = x
    pos = {}
    for inst, n in segs:
        geom = G[n]
        pl = cell.device(inst, geom, x * 0.005, dev_y * 0.005)
        pads = sorted(_clusters(geom.local("metal1") + geom.local("viali")), key=lambda c: c[1])
        lo, hi = pads[0], pads[-1]
        pos[inst] = (pl.x + (lo[0] + lo[2]) // 2, pl.y + lo[1], pl.y + lo[3],
                     pl.x + (hi[0] + hi[2]) // 2, pl.y + hi[1], pl.y + hi[3], pl.x, pl.x + geom.size[0])
        x += geom.size[0] + gap
    for ch in chains:
        for k, (inst, n) in enumerate(ch):
            lx, ly1, ly2, hx, hy1, hy2, bx1, bx2 = pos[inst]
            nets = dict(devs[n].pins)
            if k == 0:          # chain start: bottom pad down to its bus level
                by = y_lo_bus[nets["p"]]
                cell.paint_iu("metal1", lx - 23, by, lx + 23, ly2)
                cell.via1_iu(lx, by)
                plan.buses.setdefault(nets["p"], []).append((by, lx))
            if k == len(ch) - 1:    # chain end: top pad up to its bus level
                if inst == open_inst:
                    continue
                by = y_hi_bus[nets["n"]]
                cell.paint_iu("metal1", hx - 23, hy1, hx + 23, by)
                cell.via1_iu(hx, by)
                plan.buses.setdefault(nets["n"], []).append((by, hx))
                continue
            if inst == open_inst:
                continue
            nx_inst = ch[k + 1][0]
            lx2 = pos[nx_inst][0]
            ly2b = pos[nx_inst][2]
            xm = (bx2 + pos[nx_inst][6]) // 2
            cell.paint_iu("metal1", hx - 23, hy1, hx + 23, yT)
            cell.via1_iu(hx, yT)
            cell.paint_iu("metal2", hx - 32, yT - 32, xm + 32, yT + 32)
            cell.paint_iu("metal2", xm - 32, yB - 32, xm + 32, yT + 32)
            cell.paint_iu("metal2", xm - 32, yB - 32, lx2 + 32, yB + 32)
            cell.via1_iu(lx2, yB)
            cell.paint_iu("metal1", lx2 - 23, yB, lx2 + 23, ly2b)
    top = max(y_hi_bus.values()) + 32
    plan._grow(xl, y0, xl + width, top)
    return top + space_after


def via3_iu(cell, cx, cy):
    """via3 0.32 with a 0.40 metal4 pad and a 0.50 metal3 pad (as place._stack)."""
    cell.paint_iu("metal4", cx - 40, cy - 40, cx + 40, cy + 40)
    cell.paint_iu("metal3", cx - 50, cy - 50, cx + 50, cy + 50)
    cell.paint_iu("via3", cx - 32, cy - 32, cx + 32, cy + 32)


def check_faults(block: str, faults, known) -> None:
    """A layout writer's guard: a named layout fault it does not know is an error."""
    bad = set(faults) - set(known)
    if bad:
        raise ValueError(f"unknown {block} layout faults {sorted(bad)}; known {known}")


def device_units(circ, name: str) -> list:
    """One (instance, device) pair per parallel unit (m) of the Circuit's device `name`;
    none when the generator did not draw it (an optional device)."""
    devs = {d.name: d for d in circ.devices}
    if name not in devs:
        return []
    return [(f"{name}_{k}", name) for k in range(int(devs[name].params.get("m", 1)))]
