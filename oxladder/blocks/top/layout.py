"""Top level of the whole subsystem, placed and routed (Magic Tcl through oxladder.signoff).

- Every block's layout comes from the block's own writer, each in its own build
  sub-directory: bandgap, bias, op-amp, the ladder (dac), and a "glue" cell holding every
  kit device the top generator (oxladder/blocks/top/generator.py) and the DAC's buffered
  wrapper (dac.generator.generate_buffered: Rin, Rf, Cf) draw outside the blocks: bias
  mirror, reference drivers, RC filter, string, Rin/Rf, Cf.  The glue cell: the tap-free
  resistor chains in one block, the other devices in rows beside it
  (oxladder.signoff.place.RowPlan), the MIMs as an array laid over them; GLUE_* below
  give its shape, and layout() picks the band width (GLUE_BAND_CHOICES) that gives the
  smallest top outline with the other cells.
- One sub-cell (Magic ``getcell``) per block instance of the top generator's Circuit
  (instances(): xbg, xbias, and inside the DAC wrapper xdac_xlad and xdac_xoa, the output
  op-amp), plus the glue cell, in two shelves with one routing channel between them
  (floorplan()): the lower shelf upright with its tops on the channel, the upper shelf
  upside down, so every block's pins (all on its top edge, in metal1, or metal5 for the
  ladder's references) face the channel.
- Routing (one metal3 track per net in the channel, metal2 drops from the pins, the
  tracks ordered so that no two drops of different nets overlap): every net between the
  blocks, from the nets the generator's Circuit gives each block pin (instance_nets()).
  vdd and vss get 2 um tracks that run ring to ring and drop into the metal4 rings
  (vss outer, vdd inner) by via3; refp/refn 2 um tracks too.  The code bits (one pin
  each) end in labelled metal2 stubs; outp/outn are labelled on their tracks.
- LVS (signoff.py) compares the top cell, hierarchically, with lvs_circuit(): the top
  generator's Circuit with each block as the sub-circuit its own sign-off LVS uses.

Layout faults:
  spacing_cut  a metal4 notch 0.1 um from the vss ring: DRC fails
  net_short    a metal2 bar joining the outp and outn tracks: LVS fails
  route_open   the bias block's ibg pin left off its track (bandgap -> bias cut): LVS fails
"""
from __future__ import annotations

import copy
import re
import shutil
from pathlib import Path

from oxladder.netlist import Circuit
from oxladder.signoff import magic as M
from oxladder.signoff.place import RowDevice, RowPlan, res_block, res_width, row_gencell, via3_iu

from . import generator

FAULTS = ("spacing_cut", "net_short", "route_open")
OPEN_PIN = ("xbias", "ibg")   # route_open: the bias block's ibg pin left off its track
GRID = 0.005
BLOCK_GAP = 400          # 2 um between blocks (nwell.2a 1.27, capm.11 metal3 keep-out 1.34)
RING_W = 200             # 1 um metal4 rings
RING_GAP = 100           # 0.5 um ring to ring and ring to blocks (met4.2 0.3; was 1 um)


def _inputs(inputs):
    if inputs is None:
        from oxladder.config import Inputs
        return Inputs()
    return inputs


def glue_circuit(inputs=None, faults=()) -> Circuit:
    """The kit devices of the top that sit outside the signed-off blocks: the top
    generator's own devices and the DAC wrapper's (Rin, Rf, Cf), nets mapped to top
    nets.  Ports: every net they share with a block or a top port."""
    top = generator.generate(_inputs(inputs), faults)
    devs = [copy.deepcopy(d) for d in top.devices]
    block_nets = set(top.ports)
    for ins in top.instances:
        block_nets |= set(ins.conns.values())
        if ins.name == "xdac":
            for d in ins.circuit.devices:
                nd = copy.deepcopy(d)
                nd.name = f"xdac_{d.name}"
                nd.pins = [(p, ins.conns.get(n, f"xdac_{n}")) for p, n in d.pins]
                devs.append(nd)
            for sub in ins.circuit.instances:
                block_nets |= {ins.conns.get(n, f"xdac_{n}") for n in sub.conns.values()}
    used = {n for d in devs for _, n in d.pins}
    ports = [n for n in dict.fromkeys(list(top.ports) + sorted(block_nets)) if n in used]
    c = Circuit("oxl_topglue", ports)
    c.devices = devs
    return c


# The glue's shape.  Its devices are few but tall and thin (the bandgap filter's 104 um
# res_high_po_0p35 segments, the buffer's 89 um Rin/Rf, 42 um tall single-finger 40 um MOS)
# and its MIMs (9 units, 0.0072 mm2) are a fifth of its device area.
#   first (2026-12-16, area work): rows by kind, 207.5 x 245.5 um, 0.0510 mm2; then the
#   tap-free chains in a block at the left, rows beside it and the MIMs in rows ABOVE
#   everything: 143 x 244 um, 0.0351 mm2 (the MIM rows were ~115 um of the 244).
# Now:
#   - the tap-free 0p35/2p85 chains (filter, Rin, Rf: _chains) in one block at the left,
#     each chain joined locally (place.res_block), only its ends on buses;
#   - the vcm string's tap-free runs (1p41) in a small block of their own among the band
#     rows (GLUE_STRING_BLOCK): as a row, each of its 14 units put both pins on buses and its
#     10 inner nets took 10 join columns (7.5 um of width) and ~28 bus levels;
#   - every other device in rows RIGHT of the resistor block, between its lower and upper
#     bus levels, tallest first, GLUE_BAND_W wide; rows that do not fit go above;
#   - the MIMs as an array OVER all of that (_glue_caps), top-aligned: the rows and the
#     resistor blocks route in li/metal1/metal2 only, so metal3/metal4 above them are free
#     (capm.11 keeps unrelated metal3 1.34 um from a cap: the array's buses sit 1.5 um above
#     it).  One net per column (cflt 3 units, ccp 2, ccn 2, cfp 1, cfn 1), each column at
#     its own unit's pitch; the filter cap (bottom plate vss) sits over the filter
#     resistors.  Its metal3 buses, one per net, run to via stacks at the array's LEFT end,
#     so the array may also cover the join columns (metal1/metal2) at the right.
# The glue's height is then the resistor block's (the 104 um filter segments) or the rows',
# plus the array's buses; GLUE_BAND_W sets its shape.  Measured (glue alone, 2026-12-16,
# build/scratch glue builds, each Magic DRC 0, KLayout DRC 0, LVS match), band width ->
# glue: 50 um 100 x 182 um (0.0182 mm2; join columns then at 0.75 um), 60 um 102.4 x 162.0
# (0.0166), 120 um 155.6 x 123.9 (0.0193); at 0.75 um columns 70 / 80 / 100 um gave
# 119.0 x 153.0, 126.3 x 142.6, 143.7 x 134.2 um.
GLUE_BAND_W = 12000      # 60 um: rows right of the resistor block (the default shape)
# layout() builds the glue at whichever of these band widths gives the smallest top
# outline with the other blocks' cells (placement only, no Magic run per candidate); each
# was built and checked clean (DRC 0 / 0, LVS match) on 2026-12-16
GLUE_BAND_CHOICES = (12000, 14000, 16000, 20000, 24000)   # 10000 gave 100 x 182 um: over 170
GLUE_STRING_BLOCK = True
GLUE_COL_PITCH = 100     # 0.5 um join columns (0.32 metal1, met1.2 0.14; place.COL_PITCH is 0.75)
KIND_GAP = 300           # 1.5 um where a row changes kind (nfet | pfet wells, as the ladder's inverters)
RES_SIDE_GAP = 400       # 2 um: resistor block to the band rows
CAP_GAP = 300            # 1.5 um between MIM cells, and from the array to its buses (capm.11: 1.34)
M3_BUS = 100             # metal3 bus width above the MIM array (0.5 um)
M3_PITCH = 220


gencell_of = row_gencell      # as the bandgap writer draws them: a cell both draw has one name
                              # and one content (_gather checks)


def _chains(circ, devs) -> list:
    """Series chains of resistors whose inner nets touch nothing else (no taps, no
    ports), each ordered so that one segment's n is the next one's p: [[name, ...]]."""
    pins_of = {}
    for d in circ.devices:
        for _, n in d.pins:
            pins_of[n] = pins_of.get(n, 0) + 1
    res = [d for d in circ.devices if d.kind == "res"]
    by_p = {dict(d.pins)["p"]: d.name for d in res}
    inner = {n for n, k in pins_of.items() if k == 2 and n not in circ.ports and n in by_p
             and any(dict(d.pins)["n"] == n for d in res)}
    starts = [d.name for d in res if dict(d.pins)["p"] not in inner]
    out = []
    for s0 in starts:
        ch = [s0]
        while dict(devs[ch[-1]].pins)["n"] in inner:
            ch.append(by_p[dict(devs[ch[-1]].pins)["n"]])
        out.append(ch)
    return out


GAP_LINE = 80             # a metal4 line in a gap between MIM columns (0.4 um)
COL_GAP2 = 400           # 2 um between MIM columns when a gap carries two lines (met4.2: 0.3)


def _group_h(g, G):
    return len(g) * G[g[0][1]].size[1] + (len(g) - 1) * CAP_GAP


def _caps_columns(groups, G, h_max):
    """Columns of the MIM array: each at most two groups (units of one net pair) stacked,
    the lower one routed up through the gaps beside the column (_glue_caps).  Groups
    widest first; a group goes under a column's group when both fit in h_max, else it
    opens a column.  A group taller than h_max is split."""
    gs = []
    for g in groups:
        per = max(1, (h_max + CAP_GAP) // (G[g[0][1]].size[1] + CAP_GAP))
        gs += [g[k:k + per] for k in range(0, len(g), per)]
    gs.sort(key=lambda g: (-G[g[0][1]].size[0], -len(g)))
    cols = []
    for g in gs:
        for c in cols:
            if len(c) == 1 and _group_h(c[0], G) + CAP_GAP + _group_h(g, G) <= h_max:
                c.append(g)
                break
        else:
            cols.append([g])
    return cols


def _caps_size(cols, G):
    """(width, height) of a _glue_caps array (internal units, the array only)."""
    w = sum(max(G[g[0][1]].size[0] for g in c) for c in cols) + \
        sum(COL_GAP2 if len(a) > 1 or len(b) > 1 else CAP_GAP for a, b in zip(cols, cols[1:]))
    h = max(sum(_group_h(g, G) for g in c) + CAP_GAP * (len(c) - 1) for c in cols)
    return w, h


def _glue_caps(cell, plan, cols, G, devs, x_left, y_top):
    """The MIMs as an array laid OVER the rows and resistor blocks (li/metal1/metal2 only
    there), top edge at y_top, left edge at x_left.  ``cols``: [[group, ...]] (at most two
    groups a column, top first), a group [(inst, dev), ...] of one net pair (c0 top plate,
    c1 bottom plate) and one unit size.  The top group's plates are joined by a metal4 strap
    down the column centre, its bottom plates by the generator's own metal4 strip at each
    cell's right edge, continued across the gaps; both run up past the array to metal3
    buses, one per net, CAP_GAP above it.  The lower group's strap and strip rise into the
    gap under the top group and turn to metal4 lines in the gaps left (c0) and right (c1)
    of the column, which run up to the buses.  Each bus ends at the array's LEFT end in a
    via stack down to metal2 (RowPlan.join takes it from there to the net's column).
    Returns the array's (x1, y1, x2, y2) without its buses; the plan's extent grows by the
    buses only in y (the caller grows x after the join, so the array may cover the join
    columns)."""
    from oxladder.signoff.place import _stack
    W, H = _caps_size(cols, G)
    pair = lambda g: (dict(devs[g[0][1]].pins)["c0"], dict(devs[g[0][1]].pins)["c1"])  # noqa: E731
    for c in cols:
        if len(c) > 2:
            raise ValueError("glue MIM array: at most two groups a column")
        for g in c:
            if any((dict(devs[n].pins)["c0"], dict(devs[n].pins)["c1"]) != pair(g) for _, n in g):
                raise ValueError("glue MIM array: one net pair per group")
            if len({G[n].size for _, n in g}) != 1:
                raise ValueError("glue MIM array: one unit size per group")
    bus_nets = list(dict.fromkeys([pair(g)[1] for c in cols for g in c] + [pair(g)[0] for c in cols for g in c]))
    ybus = {n: y_top + CAP_GAP + M3_BUS // 2 + k * M3_PITCH for k, n in enumerate(bus_nets)}
    xs = x_left + 50                     # the via stacks, left end
    reach = {n: xs for n in bus_nets}
    x = x_left
    for ci, col in enumerate(cols):
        colw = max(G[g[0][1]].size[0] for g in col)
        y = y_top
        for gi, grp in enumerate(col):
            c0, c1 = pair(grp)
            g = G[grp[0][1]]
            v3 = g.local("via3")[0]
            plate = g.local("mimcapcontact")[0]
            for r, (inst, n) in enumerate(grp):
                cell.device(inst, g, x * GRID, (y - (r + 1) * g.size[1] - r * CAP_GAP) * GRID)
            ybot = y - _group_h(grp, G)
            cx = x + (plate[0] + plate[2]) // 2
            bx = x + (v3[0] + v3[2]) // 2
            if gi == 0:
                cell.paint_iu("metal4", cx - 80, ybot + plate[1] + 200, cx + 80, ybus[c0] + 40)
                via3_iu(cell, cx, ybus[c0])
                cell.paint_iu("metal4", x + v3[0], ybot + v3[1], x + v3[2], ybus[c1] + 40)
                via3_iu(cell, bx, ybus[c1])
                reach[c0] = max(reach[c0], cx)
                reach[c1] = max(reach[c1], bx)
            else:
                # up into the gap under the group above, then out to the gap lines
                ym = y + CAP_GAP // 2
                xl = x - 110                 # left gap line centre (c0)
                xr = x + colw + 110          # right gap line centre (c1)
                cell.paint_iu("metal4", cx - 80, ybot + plate[1] + 200, cx + 80, ym + 40)
                cell.paint_iu("metal4", xl - GAP_LINE // 2, ym - 40, cx + 80, ym + 40)
                cell.paint_iu("metal4", xl - GAP_LINE // 2, ym - 40, xl + GAP_LINE // 2, ybus[c0] + 40)
                via3_iu(cell, xl, ybus[c0])
                cell.paint_iu("metal4", x + v3[0], ybot + v3[1], x + v3[2], ym + 40)
                cell.paint_iu("metal4", x + v3[0], ym - 40, xr + GAP_LINE // 2, ym + 40)
                cell.paint_iu("metal4", xr - GAP_LINE // 2, ym - 40, xr + GAP_LINE // 2, ybus[c1] + 40)
                via3_iu(cell, xr, ybus[c1])
                reach[c0] = max(reach[c0], xl)
                reach[c1] = max(reach[c1], xr)
            y = ybot - CAP_GAP
        nxt = cols[ci + 1] if ci + 1 < len(cols) else None
        x += colw + ((COL_GAP2 if len(col) > 1 or len(nxt) > 1 else CAP_GAP) if nxt else 0)
    if x_left - 110 - GAP_LINE // 2 < x_left and len(cols[0]) > 1:
        raise ValueError("glue MIM array: the first column cannot carry a lower group (no gap at its left)")
    for n in bus_nets:
        yb = ybus[n]
        cell.paint_iu("metal3", xs - 50, yb - M3_BUS // 2, reach[n] + 50, yb + M3_BUS // 2)
        for layer, rr in _stack(xs, yb, top_layer=3):
            cell.paint_iu(layer, *rr)
        plan.buses.setdefault(n, []).append((yb, xs))
    top = max(ybus.values()) + M3_BUS // 2
    plan._grow(plan.extent[0], min(plan.extent[1], y_top - H), plan.extent[2], top)
    return (x_left, y_top - H, x_left + W, y_top)


def glue_layout(outdir: Path, inputs=None, band_w: int = None,
                chain_models=("0p35", "2p85"), string_block: bool = None, build: bool = True) -> dict:
    """The glue devices: resistor block, band rows (and the string block), the MIM array
    over them (see above).  ``chain_models``: the res_high_po widths whose chains go in the
    resistor block.  ``build=False``: place only (no Magic run once the devices are
    probed) and return {"size_iu": (w, h)}, the cell's size with its pin row."""
    band_w = GLUE_BAND_W if band_w is None else band_w
    string_block = GLUE_STRING_BLOCK if string_block is None else string_block
    circ = glue_circuit(inputs)
    devs = {d.name: d for d in circ.devices}
    units = [(f"{d.name}_{k}", d.name) for d in circ.devices for k in range(int(d.params.get("m", 1)))]
    want = {n: gencell_of(devs[n]) for _, n in units}
    keys = list(want)
    G = dict(zip(keys, M.probe([want[k] for k in keys], Path(outdir) / "probe")))
    all_chains = _chains(circ, devs)
    chains = [[(f"{n}_0", n) for n in ch] for ch in all_chains
              if all(devs[n].model.endswith(chain_models) for n in ch)]
    str_chains = [[(f"{n}_0", n) for n in ch] for ch in all_chains
                  if string_block and len(ch) > 1 and all(devs[n].model.endswith("1p41") for n in ch)]
    in_block = {n for ch in chains + str_chains for _, n in ch}
    mims = [d.name for d in circ.devices if d.kind == "mim"]

    def kind(n):
        d = devs[n]
        if d.kind == "mos":
            return "nfet" if "nfet" in d.model else "pfet"
        return d.kind
    order = {"nfet": 0, "pfet": 1, "res": 2}
    rest = sorted([u for u in units if u[1] not in in_block and u[1] not in mims],
                  key=lambda u: (-G[u[1]].size[1], order[kind(u[1])], u[1], u[0]))
    cell = M.Cell(circ.name)
    plan = RowPlan(cell)

    def rowdev(inst, n, space):
        d = devs[n]
        nets = dict(d.pins)
        if d.kind == "mos":
            return RowDevice(inst, G[n], d=nets["d"], g=nets["g"], s=nets["s"], b=nets["b"], space_before=space)
        return RowDevice(inst, G[n], p=nets["p"], n=nets["n"], space_before=space)

    def rows_of(members, row_max):
        chunk, width, rows = [], 0, []
        for inst, n in members:
            w = G[n].size[0] + plan.gap + (KIND_GAP if chunk and kind(n) != kind(chunk[-1][1]) else 0)
            if chunk and width + w > row_max:
                rows.append(chunk)
                chunk, width = [], 0
            chunk.append((inst, n))
            width += w
        return rows + ([chunk] if chunk else [])

    def place_row(r, y, x_left):
        # MOS units of one kind abut (their wells and guard rings merge); resistors keep
        # the usual gap; a change of kind gets KIND_GAP
        rd = [rowdev(i, n, 0 if not k else KIND_GAP if kind(n) != kind(r[k - 1][1])
                     else plan.gap if kind(n) == "res" else 0)
              for k, (i, n) in enumerate(r)]
        w = RowPlan.width(rd, 0)
        return plan.row(rd, y=y, center=x_left + w // 2, gap=0)

    def height(item):
        """Height of a band item (a row, or the string block) placed at y = 0."""
        t = M.Cell("_trial")
        if item == "string":
            return res_block(t, RowPlan(t), str_chains, G, devs, 0, x0=0, space_after=300)
        return RowPlan(t).row([rowdev(i, n, 0) for i, n in item], y=0, gap=0)

    def place(item, y, x_left):
        if item == "string":
            return res_block(cell, plan, str_chains, G, devs, y, x0=x_left, space_after=300)
        return place_row(item, y, x_left)

    res_w = res_width(chains, G) if chains else 0
    x_band = res_w + RES_SIDE_GAP if chains else 0
    y_res = res_block(cell, plan, chains, G, devs, 0, x0=0, space_after=300) if chains else 0
    # band: from above the block's lower bus levels to below its upper ones
    n_hi = len({dict(devs[ch[-1][1]].pins)["n"] for ch in chains})
    band_top = y_res - 300 - (n_hi + 1) * 120
    y = 120 * (len({dict(devs[ch[0][1]].pins)["p"] for ch in chains}) + 2)
    pending = rows_of(rest, band_w)
    if str_chains:
        if res_width(str_chains, G) > band_w:
            raise ValueError("glue: the string block is wider than the band")
        # after the rows at least as tall as the string's units
        k = sum(1 for r in pending if max(G[n].size[1] for _, n in r) >= max(G[n].size[1] for ch in str_chains for _, n in ch))
        pending.insert(k, "string")
    # fill the band bottom-up; an item that does not fit waits for the space above
    later = []
    for item in pending:
        h = height(item)
        if y + h <= band_top:
            y = place(item, y, x_band)
        else:
            later.append(item)
    y = max(y, y_res)
    for item in later:
        y = place(item, y, x_band)
    if mims:
        caps = [[u for u in units if u[1] == n] for n in mims]
        h_max = plan.extent[3] - plan.extent[1]
        ccols = _caps_columns(caps, G, h_max)
        # a column with a lower group needs a gap at its left: not the first one
        ccols.sort(key=lambda c: len(c) > 1)
        arr = _glue_caps(cell, plan, ccols, G, devs, x_left=plan.extent[0], y_top=plan.extent[3])
    order_ = [p for p in ("vss", "vdd") if p in plan.buses]
    order_ += [n for n in plan.buses if n not in order_]
    cols = plan.join(order_, pitch=GLUE_COL_PITCH)
    if mims:
        plan._grow(*arr)
    plan.port_pins(cell, cols, [p for p in circ.ports if p in cols])
    e = plan.extent
    if not build:
        return {"size_iu": (e[2] - e[0], e[3] - e[1] + 200), "band_w": band_w}
    res = cell.build(outdir)
    res.update(name=circ.name, circuit=circ, plan=plan, area_um2=plan.bbox_area_um2(GRID), band_w=band_w)
    return res


BLOCK_KEYS = ("bandgap", "bias", "opamp", "dac", "glue")


def _block_layouts(root: Path, inputs, skip=()) -> dict:
    """{key: layout result} of every block (but those in ``skip``), each built by its own writer."""
    from oxladder.blocks.bandgap import layout as BG
    from oxladder.blocks.bias import layout as BI
    from oxladder.blocks.dac import layout as DL
    from oxladder.blocks.opamp import layout as OL
    writers = {"bandgap": BG.layout, "bias": BI.layout, "opamp": OL.layout, "dac": DL.layout,
               "glue": glue_layout}
    return {k: writers[k](root / k, inputs) for k in BLOCK_KEYS if k not in skip}


def instances(circ, blocks: dict, inputs=None) -> dict:
    """{instance: block cell} read from the top generator's Circuit: every block
    instance of the top and, inside sub-circuits that are not blocks (the DAC wrapper:
    ladder + op-amp), theirs; plus the glue cell.  A sub-circuit with neither a block
    layout nor instances inside is an error (the floorplan would miss it)."""
    from oxladder.blocks.bandgap import generator as bgg
    from oxladder.blocks.bias import generator as big
    from oxladder.blocks.dac import generator as dg
    from oxladder.blocks.opamp import generator as og
    inputs = _inputs(inputs)
    by_name = {mod.generate(inputs).name: blocks[key]["name"]
               for key, mod in (("bandgap", bgg), ("bias", big), ("opamp", og), ("dac", dg))}
    out = {"xglue": blocks["glue"]["name"]}

    def walk(c, prefix):
        for ins in c.instances:
            n = prefix + ins.name
            if ins.circuit.name in by_name:
                out[n] = by_name[ins.circuit.name]
            elif ins.circuit.instances:
                walk(ins.circuit, n + "_")
            else:
                raise ValueError(f"top layout: no layout for instance {n} ({ins.circuit.name})")
    walk(circ, "")
    return out


def _body(f: Path) -> str:
    return re.sub(r"^timestamp .*$", "", f.read_text(), flags=re.M)


def _gather(outdir: Path, blocks: dict):
    """Copy every block's .mag files into outdir; a name made twice with different
    contents (two generated device cells that happen to share a name) is an error."""
    for r in blocks.values():
        for f in Path(r["dir"]).glob("*.mag"):
            dst = outdir / f.name
            if dst.exists() and _body(f) != _body(dst):
                raise M.MagicError(f"top: cell {f.stem} drawn differently by two blocks")
            shutil.copy(f, dst)


def _bboxes(outdir: Path, cells: list) -> dict:
    lines = [f"addpath {outdir}"]
    for c in cells:
        lines += [f"load {c}", "select top cell", "units internal", f"puts \"BBOX {c} [box values]\""]
    log = M.run_magic("\n".join(lines), outdir, "bbox")
    out = {}
    for m in re.finditer(r"BBOX (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)", log):
        out[m.group(1)] = tuple(int(m.group(i)) for i in range(2, 6))
    missing = set(cells) - set(out)
    if missing:
        raise M.MagicError(f"top: no bounding box for {sorted(missing)} (see {outdir}/bbox.log)")
    return out


def cell_pins(mag: Path) -> dict:
    """{port: (layer, x1, y1, x2, y2)} of a saved cell's port labels (internal units)."""
    text = Path(mag).read_text()
    m = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    f = 2 * int(m.group(1)) // int(m.group(2)) if m else 2
    lines = text.splitlines()
    out = {}
    for i, line in enumerate(lines[:-1]):
        if line.startswith(("rlabel ", "flabel ")) and lines[i + 1].startswith("port "):
            t = line.split()
            k = 2 if t[0] == "rlabel" else 3      # flabel carries a font name before the box
            box = [f * int(v) for v in t[k:k + 4]]
            out[t[-1]] = (t[1], *box)
    return out


def instance_nets(circ) -> dict:
    """{layout instance: {cell port: top net}}, read from the top generator's Circuit
    the way instances() names them; the glue cell's ports are top nets already."""
    out = {}

    def walk(c, prefix, netmap):
        for ins in c.instances:
            n = prefix + ins.name
            conns = {p: netmap(v) for p, v in ins.conns.items()}
            out[n] = conns
            if ins.circuit.instances:
                inner = dict(conns)
                walk(ins.circuit, n + "_", lambda v, inner=inner, n=n: inner.get(v, f"{n}_{v}"))
    walk(circ, "", lambda v: v)
    return out


def floorplan(sizes: dict, gap: int = BLOCK_GAP, channel: int = 0, margin: int = 0):
    """Two shelves with one routing channel between them: every split of the
    instances into a lower and an upper shelf (each packed left to right, tallest
    first), the smallest outline wins.  The lower shelf's blocks stand upright with
    their tops on the channel; the upper shelf's are turned upside down, so every
    block's pin edge (its top) faces the channel.  sizes: {inst: (w, h)}; ``channel``
    the channel's height and ``margin`` what the rings add on each side: the outline
    judged is (W + 2 margin) x (H + 2 margin) (layout() passes both; with the defaults,
    the cells' box alone).  Returns (lower [inst], upper [inst], (W, H)), W and H
    without the margin."""
    names = sorted(sizes)
    best = None
    for mask in range(1, (1 << len(names)) - 1):
        lo = [n for i, n in enumerate(names) if mask >> i & 1]
        hi = [n for n in names if n not in lo]
        W = max(sum(sizes[n][0] for n in s) + gap * (len(s) - 1) for s in (lo, hi))
        H = max(sizes[n][1] for n in lo) + channel + max(sizes[n][1] for n in hi)
        key = ((W + 2 * margin) * (H + 2 * margin), max(W, H))
        if best is None or key < best[0]:
            best = (key, lo, hi, (W, H))
    _, lo, hi, wh = best
    order = lambda s: sorted(s, key=lambda n: (-sizes[n][1], n))   # noqa: E731
    return order(lo), order(hi), wh


# ---- routing channel between the shelves (internal units) --------------------------------
CH_MARGIN = 300          # shelf edge to the first track (capm.11 keeps metal3 1.34 um off a MIM)
CH_TOP = 300             # last track to the upper shelf (as CH_MARGIN: capm.11; the port stubs are metal2, the tracks metal3; was 2.25 um)
TRACK_W = 80             # metal3 signal track (0.4 um, the via2 pad)
WIDE_W = 300             # metal3 track of a supply or reference net, or of a metal5 pin (1.5 um)
TRACK_SPACE = 60         # 0.3 um (met3.2)
PIN_DEPTH = 300          # a metal1 pin this far below its block's top edge is reached by metal1
VIA1_OFF = 100           # pin edge to its via1 centre
DROP_SEP = 120           # metal2 drops of different nets closer than this conflict
STUB = 200               # a port stub's length past the pin edge
WIDE_NETS = ("vdd", "vss", "refp", "refn")
V4 = 118                 # half a via4 area (1.18 um)


SOLO_NETS = ("outp", "outn")   # own track rows: the net_short fault carries them on along their rows


def _track_order(nets, drops, wide, share: bool = True):
    """One metal3 track per net; a lower-shelf drop (coming up) and an upper-shelf drop
    (coming down) of different nets at nearly the same x must not overlap, so the lower
    one's net takes the lower track (the vertical constraint graph, sorted).  A cycle
    is an error: the floorplan would need a dogleg.  ``share``: narrow tracks whose
    x-spans (their drops, plus the 2 um the track runs on past them) lie apart share a
    track row (the left-edge rule under the same constraints); wide nets, SOLO_NETS and
    nets without drops keep rows of their own.  Returns ({net: (y, width)}, height)."""
    below = {n: set() for n in nets}          # n -> nets that must be below n
    for (na, xa, sa, la) in drops:
        for (nb, xb, sb, lb) in drops:
            if sa == "lo" and sb == "hi" and na != nb and la != "metal5" and lb != "metal5" \
                    and abs(xa - xb) < DROP_SEP and na in below and nb in below:
                below[nb].add(na)
    order, done = [], set()
    # supplies first (low), then by name: deterministic
    pending = sorted(nets, key=lambda n: (n not in ("vss", "vdd"), n))
    while pending:
        ready = [n for n in pending if below[n] <= done]
        if not ready:
            raise M.MagicError(f"top routing: cyclic channel constraints among {pending}")
        n = ready[0]
        order.append(n)
        done.add(n)
        pending.remove(n)
    span = {}
    for n, x, _, _ in drops:
        if n in below:
            a, b = span.get(n, (x, x))
            span[n] = (min(a, x), max(b, x))
    rows, row_of = [], {}                     # rows: [width, [(x1, x2)] or None]
    for n in order:
        w = WIDE_W if n in wide else TRACK_W
        first = max([row_of[m] + 1 for m in below[n]], default=0)
        iv = None
        if share and n not in wide and n not in SOLO_NETS and n in span:
            iv = (span[n][0] - 400 - TRACK_SPACE, span[n][1] + 400 + TRACK_SPACE)
        k = None
        if iv is not None:
            k = next((k for k in range(first, len(rows)) if rows[k][1] is not None
                      and all(iv[1] <= a or b <= iv[0] for a, b in rows[k][1])), None)
        if k is None:
            rows.append([w, [] if iv is not None else None])
            k = len(rows) - 1
        if iv is not None:
            rows[k][1].append(iv)
        row_of[n] = k
    y, ys = CH_MARGIN, []
    for w, _ in rows:
        ys.append(y + w // 2)
        y += w + TRACK_SPACE
    out = {n: (ys[k], rows[k][0]) for n, k in row_of.items()}
    return out, y - TRACK_SPACE + CH_TOP


def _outline(sizes: dict, channel: int) -> int:
    """The top's outline area (internal units squared) from the cells' sizes: the best
    floorplan, the channel, both rings."""
    off = 2 * (RING_W + RING_GAP)
    _, _, (W, H) = floorplan(sizes, channel=channel, margin=off)
    return (W + 2 * off) * (H + 2 * off)


def _choose_glue(outdir: Path, inputs, circ, blocks: dict, inst_cell: dict, sizes: dict) -> int:
    """The glue band width (GLUE_BAND_CHOICES) whose glue gives the smallest top outline
    with the other cells as built.  Each candidate is placed without Magic (its size);
    the channel height is the same for every candidate (the same nets and pins)."""
    glue_inst = [i for i, c in inst_cell.items() if c == blocks["glue"]["name"]]
    # the channel: the tracks layout() will draw (nets with two or more pins, the supplies)
    nets_of = instance_nets(circ)
    nets_of["xglue"] = {p: p for p in blocks["glue"]["circuit"].ports}
    count = {}
    for i in inst_cell:
        for net in nets_of[i].values():
            count[net] = count.get(net, 0) + 1
    track_nets = sorted(n for n, k in count.items() if k >= 2 or n in ("vdd", "vss"))
    channel = _track_order(track_nets, [], set(WIDE_NETS))[1]
    best = None
    for band in GLUE_BAND_CHOICES:
        w, h = glue_layout(outdir / "blocks" / "glue_trial", inputs, band_w=band, build=False)["size_iu"]
        trial = dict(sizes)
        for i in glue_inst:
            trial[i] = (w, h)
        key = (_outline(trial, channel), band != blocks["glue"]["band_w"])
        if best is None or key < best[0]:
            best = (key, band)
    return best[1]


def layout(outdir: Path, inputs=None, faults=(), name=None, blocks: dict | None = None) -> dict:
    """The routed top in outdir.  ``blocks`` (a previous result's "blocks") reuses
    block layouts already built for the same inputs instead of building them again."""
    bad = set(faults) - set(FAULTS)
    if bad:
        raise ValueError(f"unknown top layout faults {sorted(bad)}; known {FAULTS}")
    inputs = _inputs(inputs)
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    for pat in ("*.mag", "*.gds", "*.ext", "*.spice", "*.lyrdb"):
        for f in outdir.glob(pat):
            f.unlink()
    circ = generator.generate(inputs)
    name = name or circ.name
    # the glue is the top's own: chosen here (band width on the whole outline) unless a
    # previous top result's blocks, glue included, are handed in
    built_here = not blocks or "glue" not in blocks
    blocks = dict(blocks or {})
    if set(BLOCK_KEYS) - set(blocks):
        blocks = {**_block_layouts(outdir / "blocks", inputs, skip=set(blocks)), **blocks}
    _gather(outdir, blocks)
    inst_cell = instances(circ, blocks, inputs)
    bb = _bboxes(outdir, sorted(set(inst_cell.values())))
    sizes = {i: (bb[c][2] - bb[c][0], bb[c][3] - bb[c][1]) for i, c in inst_cell.items()}
    if built_here:
        band = _choose_glue(outdir, inputs, circ, blocks, inst_cell, sizes)
        if band != blocks["glue"]["band_w"]:
            blocks["glue"] = glue_layout(outdir / "blocks" / "glue", inputs, band_w=band)
            (outdir / f"{blocks['glue']['name']}.mag").unlink()
            _gather(outdir, blocks)
            bb = _bboxes(outdir, sorted(set(inst_cell.values())))
            sizes = {i: (bb[c][2] - bb[c][0], bb[c][3] - bb[c][1]) for i, c in inst_cell.items()}

    # ---- pins: every block port is a label on the block's top edge, named by its top net
    nets_of = instance_nets(circ)
    glue = blocks["glue"]["circuit"]
    nets_of["xglue"] = {p: p for p in glue.ports}
    pins = {}
    for i, c in inst_cell.items():
        pl = cell_pins(outdir / f"{c}.mag")
        for port, net in nets_of[i].items():
            if port not in pl:
                raise M.MagicError(f"top: {c} ({i}) has no pin {port}")
            layer, x1, y1, x2, y2 = pl[port]
            depth = bb[c][3] - y2      # a metal1 pin may sit a little below the edge (the op-amp's supply stacks rise above its pin row)
            if not (layer == "metal1" and 0 <= depth <= PIN_DEPTH or layer == "metal5" and depth == 0):
                raise M.MagicError(f"top: pin {port} of {c} is not on its top edge in metal1/metal5")
            pins.setdefault(i, []).append((net, layer, x1 - bb[c][0], x2 - bb[c][0], depth))

    # ---- tracks: nets with two or more pins, and the supplies; single-pin top ports get stubs
    count = {}
    for i, pl in pins.items():
        for net, *_ in pl:
            count[net] = count.get(net, 0) + 1
    for net, k in count.items():
        if k < 2 and net not in circ.ports:
            raise M.MagicError(f"top: net {net} has one pin and is no top port")
    track_nets = sorted(n for n, k in count.items() if k >= 2 or n in ("vdd", "vss"))
    m5_nets = {net for pl in pins.values() for net, layer, *_ in pl if layer == "metal5"}
    wide = set(WIDE_NETS) | m5_nets

    off = 2 * (RING_W + RING_GAP)     # blocks start inside both rings
    # the channel's height does not depend on the track order: judge each split by the
    # whole outline (channel and rings too), not the cells' box alone
    lo, hi, _ = floorplan(sizes, channel=_track_order(track_nets, [], wide)[1], margin=off)
    H_lo = max(sizes[n][1] for n in lo)
    y_lo = off + H_lo                  # the lower shelf's top edge (pins), the channel's bottom

    def xs(shelf):
        out, x = {}, off
        for n in shelf:
            out[n] = x
            x += sizes[n][0] + BLOCK_GAP
        return out
    X = {**xs(lo), **xs(hi)}
    drops = []                         # (net, x centre, shelf, layer)
    for i in lo + hi:
        for net, layer, x1, x2, _ in pins[i]:
            drops.append((net, X[i] + (x1 + x2) // 2, "lo" if i in lo else "hi", layer))
    tracks, ch_h = _track_order(track_nets, drops, wide)
    y_hi = y_lo + ch_h                 # the upper shelf's bottom edge (pins)
    W = max(X[n] + sizes[n][0] for n in lo + hi) - off
    H = H_lo + ch_h + max(sizes[n][1] for n in hi)

    cell = M.Cell(name)
    cell.lines += [f"addpath {outdir}"]
    for i in lo + hi:
        c = inst_cell[i]
        cell.lines += ["box 0 0 0 0", f"getcell {c}", f"identify {i}", f"select cell {i}"]
        if i in hi:
            cell.lines += ["upsidedown"]
        y = y_lo - sizes[i][1] if i in lo else y_hi
        cell.lines += [f"move to {X[i]} {y}"]
    X2, Y2 = W + 2 * off, H + 2 * off

    # ---- rings: vss outer, vdd inner (metal4)
    def ring(k, net):
        a = k * (RING_W + RING_GAP)
        x1, y1, x2, y2 = a, a, X2 - a, Y2 - a
        for r in ((x1, y1, x2, y1 + RING_W), (x1, y2 - RING_W, x2, y2),
                  (x1, y1, x1 + RING_W, y2), (x2 - RING_W, y1, x2, y2)):
            cell.paint_iu("metal4", *r)
        cell.label_iu(net, "metal4", x1, y1, x1 + RING_W, y1 + RING_W)
        return (x1, y1, x2, y2)
    vss_ring = ring(0, "vss")
    ring(1, "vdd")

    # ---- the channel: metal3 tracks; supplies run ring to ring and drop into both rings
    ty = {n: y_lo + tracks[n][0] for n in track_nets}
    span = {}
    for net, x, _, _ in drops:
        a, b = span.get(net, (x, x))
        span[net] = (min(a, x), max(b, x))
    for net in track_nets:
        w = tracks[net][1]
        y1, y2 = ty[net] - w // 2, ty[net] + w // 2
        if net in ("vdd", "vss"):
            k = 0 if net == "vss" else 1
            a = k * (RING_W + RING_GAP)
            cell.paint_iu("metal3", a, y1, X2 - a, y2)
            for rx in (a, X2 - a - RING_W):
                cell.paint_iu("via3", rx + 20, y1 + 20, rx + RING_W - 20, y2 - 20)
        else:
            a, b = span[net]
            cell.paint_iu("metal3", a - 400, y1, b + 400, y2)
    opened = OPEN_PIN if "route_open" in faults else None
    track_vias = {}
    spans = []                         # (net, x, y1, y2) of every metal2 drop
    for i in lo + hi:
        up = i in lo
        edge = y_lo if up else y_hi
        s = 1 if up else -1
        for net, layer, x1, x2, depth in pins[i]:
            cx = X[i] + (x1 + x2) // 2
            stub = net not in ty
            end = edge + s * (VIA1_OFF + STUB) if stub else ty[net]
            if layer == "metal5":
                if stub:
                    raise M.MagicError(f"top: metal5 pin {net} needs a track")
                cell.paint_iu("metal5", X[i] + x1, edge - s * 64, X[i] + x2, end + s * (V4 + 30))
                cell.paint_iu("metal4", cx - V4, end - V4, cx + V4 + 260, end + V4)
                cell.paint_iu("via4", cx - V4, end - V4, cx + V4, end + V4)
                cell.paint_iu("via3", cx + V4 + 120, end - 40, cx + V4 + 200, end + 40)
                continue
            yv = edge + s * VIA1_OFF
            spans.append((net, cx, min(yv, end) - 38, max(yv, end) + 38))
            cell.paint_iu("metal1", cx - 32, edge - s * (depth + 64), cx + 32, yv + s * 32)
            cell.via1_iu(cx, yv)
            cell.paint_iu("metal2", cx - 32, yv, cx + 32, end)
            if stub:
                cell.label_iu(net, "metal2", cx - 32, min(end, end - s * 64), cx + 32, max(end, end - s * 64))
            elif (i, net) != opened:
                cell.via2_iu(cx, end)
                track_vias.setdefault(net, []).append(cx)
    # two drops of one net landing on its track a little apart (a lower-shelf and an
    # upper-shelf pin at nearly the same x) would leave sub-0.14 um notches between their
    # via2 pads (met2.2): one metal2 bar over both pads
    for net, xs_ in track_vias.items():
        xs_ = sorted(xs_)
        for a, b in zip(xs_, xs_[1:]):
            if 0 < b - a < 2 * DROP_SEP:
                y = ty[net]
                clash = [(n, x) for n, x, y1, y2 in spans if n != net and a - 100 < x < b + 100
                         and y1 < y + 70 and y2 > y - 70]
                if clash:
                    raise M.MagicError(f"top routing: {clash} cross the {net} track between its drops")
                cell.paint_iu("metal2", a - 38, ty[net] - 38, b + 38, ty[net] + 38)
    # every track carries its net's name (the top's outputs as ports): the extraction keeps
    # them, so the benches' probes (xdut.vbg, xdut.refp, ...) name the same nets at sch and pex
    for net in track_nets:
        if net in ("vdd", "vss"):
            continue
        a, _ = span[net]
        w = tracks[net][1]
        cell.label_iu(net, "metal3", a - 400, ty[net] - w // 2, a - 320, ty[net] + w // 2,
                      port=net in circ.ports)

    if "net_short" in faults:
        # a metal2 bar joining the outp and outn tracks, clear of every drop
        # (0.6 um from every metal2 drop: met2.2 needs 0.49; where the two tracks do not both
        # run, the shorter one is carried on along its own track row, which no other net uses)
        lo_x = min(span["outp"][0], span["outn"][0]) - 350
        hi_x = max(span["outp"][1], span["outn"][1]) + 350
        xb = next((x for x in range(lo_x, hi_x, 10) if all(abs(x - d[1]) >= 120 for d in drops)), None)
        if xb is None:
            raise M.MagicError("net_short: no room for the bar between the outp and outn tracks")
        for net in ("outp", "outn"):
            w = tracks[net][1]
            cell.paint_iu("metal3", min(xb - 100, span[net][0] - 400), ty[net] - w // 2,
                          max(xb + 100, span[net][1] + 400), ty[net] + w // 2)
        for net in ("outp", "outn"):
            cell.via2_iu(xb, ty[net])
        cell.paint_iu("metal2", xb - 38, min(ty["outp"], ty["outn"]), xb + 38, max(ty["outp"], ty["outn"]))
    if "spacing_cut" in faults:
        # a metal4 piece 0.1 um inside the vss ring (met4.2 spacing 0.3 um)
        x1, y1 = vss_ring[0], vss_ring[1]
        cell.paint_iu("metal4", x1 + 2000, y1 + RING_W + 20, x1 + 2400, y1 + RING_W + 80)
    # run in outdir: a bare cell name (a path would rename the cell)
    script = cell.lines + [f"load {name}", "select top cell", f"gds write {name}.gds", f"save {name}"]
    log = M.run_magic("\n".join(script), outdir, f"build_{name}")
    gds = outdir / f"{name}.gds"
    if not gds.exists():
        raise M.MagicError(f"no GDS written for {name} (see {outdir})")
    area = X2 * Y2 * GRID * GRID
    return {"name": name, "gds": gds, "mag": outdir / f"{name}.mag", "dir": outdir, "log": log,
            "circuit": circ, "lvs_circuit": lvs_circuit(circ, blocks), "area_um2": area,
            "blocks": blocks, "shelves": (lo, hi), "x": X, "sizes": sizes, "tracks": tracks,
            "outline_iu": (0, 0, X2, Y2), "routed": True}


def lvs_circuit(circ, blocks: dict) -> Circuit:
    """The top generator's Circuit with each block's sub-circuit replaced by the circuit
    that block's own LVS is judged against (the same devices and nets; the DAC's adds its
    layout-only centre dummy, all pins on vss).  Everything else, the DAC wrapper's and
    the top's own devices, is the generator's."""
    by_name = {r["circuit"].name: r["circuit"] for k, r in blocks.items() if k != "glue"}
    top = copy.copy(circ)

    def swap(c):
        c = copy.copy(c)
        c.instances = [copy.copy(i) for i in c.instances]
        for ins in c.instances:
            if ins.circuit.name in by_name:
                ins.circuit = by_name[ins.circuit.name]
            elif ins.circuit.instances:
                ins.circuit = swap(ins.circuit)
        return c
    return swap(top)
