"""Top level of the whole subsystem, placed and routed (Magic Tcl through oxladder.signoff).

- Every block's layout comes from the block's own writer, each in its own build
  sub-directory: bandgap, bias, op-amp, the ladder (dac), and a "glue" cell holding every
  kit device the top generator (oxladder/blocks/top/generator.py) and the DAC's buffered
  wrapper (dac.generator.generate_buffered: Rin, Rf, Cf) draw outside the blocks: bias
  mirror, reference drivers, RC filter, string, Rin/Rf, Cf.  The glue cell: the tap-free
  resistor chains in one block, the other devices in rows beside it
  (oxladder.signoff.place.RowPlan), the MIMs in rows above; GLUE_* below give its shape.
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
from oxladder.signoff.place import RowDevice, RowPlan

from . import generator

FAULTS = ("spacing_cut", "net_short", "route_open")
OPEN_PIN = ("xbias", "ibg")   # route_open: the bias block's ibg pin left off its track
GRID = 0.005
BLOCK_GAP = 400          # 2 um between blocks (nwell.2a 1.27, capm.11 metal3 keep-out 1.34)
RING_W = 200             # 1 um metal4 rings
RING_GAP = 200           # 1 um ring to ring and ring to blocks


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


# The glue's shape (2026-12-16, area work).  Its devices are few but tall and thin (the
# bandgap filter's 104 um res_high_po_0p35 segments, the buffer's 89 um Rin/Rf, 42 um tall
# single-finger 40 um MOS), so rows by kind left most of each row's height empty (glue
# 207.5 x 245.5 um, 0.0510 mm2).  Now, as the bandgap's bottom band:
#   - the resistor chains without taps (filter, Rin, Rf: _chains) in one block at the left,
#     each chain joined locally (bandgap.layout._res_block), only its ends on buses;
#   - every other device in rows RIGHT of that block, between its lower and upper bus
#     levels, tallest first (rows of similar height), GLUE_BAND_W wide; rows that do not
#     fit go above at the same width;
#   - the MIMs in rows above, no wider than the rest (GLUE_CAP_ROWS = 0), or, with
#     GLUE_CAP_ROWS > 0, as columns of one net each laid over the rows
#     (bandgap.layout._cap_array, the largest unit's pitch, at most that many units a column).
# The MIM nets are many (cflt, ccp, ccn, cfp, cfn: one column each, 1-3 units), so the
# array is wide and short (203 x 145 um); the top's shelves want the glue narrow and as tall
# as the other blocks, so rows it is.  GLUE_BAND_W from building 60..90 um bands
# (2026-12-16, C_DEC 0, C_FILT 5.4 pF): 90 um gives 143 x 244 um (0.0351 mm2), the smallest
# top outline with the other blocks' cells.
GLUE_BAND_W = 18000      # 90 um: rows right of the resistor block
GLUE_CAP_ROWS = 0
KIND_GAP = 300           # 1.5 um where a row changes kind (nfet | pfet wells, as the ladder's inverters)
MIM_ROW_GAP = 300        # MIM_GAP of place.RowPlan
RES_SIDE_GAP = 400       # 2 um: resistor block to the band rows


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


def glue_layout(outdir: Path, inputs=None, band_w: int = None, cap_rows: int = None,
                chain_models=("0p35", "2p85")) -> dict:
    """The glue devices: resistor block, band rows, MIM columns over them (see above).
    ``chain_models``: the res_high_po widths whose chains go in the resistor block
    (the vcm string, 1p41 with taps, stays in the rows)."""
    from oxladder.blocks.bandgap.layout import _cap_array, _res_block, _res_width, gencell_of
    band_w = GLUE_BAND_W if band_w is None else band_w
    cap_rows = GLUE_CAP_ROWS if cap_rows is None else cap_rows
    circ = glue_circuit(inputs)
    devs = {d.name: d for d in circ.devices}
    units = [(f"{d.name}_{k}", d.name) for d in circ.devices for k in range(int(d.params.get("m", 1)))]
    want = {n: gencell_of(devs[n]) for _, n in units}
    keys = list(want)
    G = dict(zip(keys, M.probe([want[k] for k in keys], Path(outdir) / "probe")))
    chains = [[(f"{n}_0", n) for n in ch] for ch in _chains(circ, devs)
              if all(devs[n].model.endswith(chain_models) for n in ch)]
    in_block = {n for ch in chains for _, n in ch}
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

    res_w = _res_width(chains, G) if chains else 0
    x_band = res_w + RES_SIDE_GAP if chains else 0
    y_res = _res_block(cell, plan, chains, G, devs, 0, x0=0) if chains else 0
    # band: from above the block's lower bus levels to below its upper ones
    n_hi = len({dict(devs[ch[-1][1]].pins)["n"] for ch in chains})
    band_top = y_res - 300 - (n_hi + 1) * 120
    y = 120 * (len({dict(devs[ch[0][1]].pins)["p"] for ch in chains}) + 2)
    pending = rows_of(rest, band_w)
    while pending:
        trial = RowPlan(M.Cell("_trial"))
        r = pending[0]
        h = trial.row([rowdev(i, n, 0) for i, n in r], y=0, gap=0)
        if y + h > band_top:
            break
        y = place_row(pending.pop(0), y, x_band)
    y = max(y, y_res)
    for r in pending:
        y = place_row(r, y, x_band)
    if mims and cap_rows > 0:
        caps = [[u for u in units if u[1] == n] for n in mims]
        _cap_array(cell, plan, caps, G, devs, rows=cap_rows, x_left=plan.extent[0])
    elif mims:
        # MIM rows above everything, no wider than the rest
        mim_units = [u for u in units if u[1] in mims]
        wmax = plan.extent[2] - plan.extent[0]
        chunk, w = [], 0
        for u in mim_units:
            uw = G[u[1]].size[0] + MIM_ROW_GAP
            if chunk and w + uw > wmax:
                y = plan.row([RowDevice(i, G[n], c0=dict(devs[n].pins)["c0"], c1=dict(devs[n].pins)["c1"])
                              for i, n in chunk], y=y + 300, center=plan.extent[0] + w // 2)
                chunk, w = [], 0
            chunk.append(u)
            w += uw
        if chunk:
            y = plan.row([RowDevice(i, G[n], c0=dict(devs[n].pins)["c0"], c1=dict(devs[n].pins)["c1"])
                          for i, n in chunk], y=y + 300, center=plan.extent[0] + w // 2)
    order_ = [p for p in ("vss", "vdd") if p in plan.buses]
    order_ += [n for n in plan.buses if n not in order_]
    cols = plan.join(order_)
    plan.port_pins(cell, cols, [p for p in circ.ports if p in cols])
    res = cell.build(outdir)
    res.update(name=circ.name, circuit=circ, plan=plan, area_um2=plan.bbox_area_um2(GRID))
    return res


def _block_layouts(root: Path, inputs) -> dict:
    """{key: layout result} of every block, each built by its own writer."""
    from oxladder.blocks.bandgap import layout as BG
    from oxladder.blocks.bias import layout as BI
    from oxladder.blocks.dac import layout as DL
    from oxladder.blocks.opamp import layout as OL
    return {"bandgap": BG.layout(root / "bandgap", inputs),
            "bias": BI.layout(root / "bias", inputs),
            "opamp": OL.layout(root / "opamp", inputs),
            "dac": DL.layout(root / "dac", inputs),
            "glue": glue_layout(root / "glue", inputs)}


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


def floorplan(sizes: dict, gap: int = BLOCK_GAP, channel: int = 0):
    """Two shelves with one routing channel between them: every split of the
    instances into a lower and an upper shelf (each packed left to right, tallest
    first), the smallest outline wins.  The lower shelf's blocks stand upright with
    their tops on the channel; the upper shelf's are turned upside down, so every
    block's pin edge (its top) faces the channel.  sizes: {inst: (w, h)}.
    Returns (lower [inst], upper [inst], (W, H))."""
    names = sorted(sizes)
    best = None
    for mask in range(1, (1 << len(names)) - 1):
        lo = [n for i, n in enumerate(names) if mask >> i & 1]
        hi = [n for n in names if n not in lo]
        W = max(sum(sizes[n][0] for n in s) + gap * (len(s) - 1) for s in (lo, hi))
        H = max(sizes[n][1] for n in lo) + channel + max(sizes[n][1] for n in hi)
        key = (W * H, max(W, H))
        if best is None or key < best[0]:
            best = (key, lo, hi, (W, H))
    _, lo, hi, wh = best
    order = lambda s: sorted(s, key=lambda n: (-sizes[n][1], n))   # noqa: E731
    return order(lo), order(hi), wh


# ---- routing channel between the shelves (internal units) --------------------------------
CH_MARGIN = 300          # shelf edge to the first track (capm.11 keeps metal3 1.34 um off a MIM)
CH_TOP = 450             # last track to the upper shelf: room for the port stubs
TRACK_W = 80             # metal3 signal track (0.4 um, the via2 pad)
WIDE_W = 300             # metal3 track of a supply or reference net, or of a metal5 pin (1.5 um)
TRACK_SPACE = 60         # 0.3 um (met3.2)
PIN_DEPTH = 300          # a metal1 pin this far below its block's top edge is reached by metal1
VIA1_OFF = 100           # pin edge to its via1 centre
DROP_SEP = 120           # metal2 drops of different nets closer than this conflict
STUB = 200               # a port stub's length past the pin edge
WIDE_NETS = ("vdd", "vss", "refp", "refn")
V4 = 118                 # half a via4 area (1.18 um)


def _track_order(nets, drops, wide):
    """One metal3 track per net; a lower-shelf drop (coming up) and an upper-shelf drop
    (coming down) of different nets at nearly the same x must not overlap, so the lower
    one's net takes the lower track (the vertical constraint graph, sorted).  A cycle
    is an error: the floorplan would need a dogleg."""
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
    y, out = CH_MARGIN, {}
    for n in order:
        w = WIDE_W if n in wide else TRACK_W
        out[n] = (y + w // 2, w)
        y += w + TRACK_SPACE
    return out, y - TRACK_SPACE + CH_TOP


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
    blocks = blocks or _block_layouts(outdir / "blocks", inputs)
    _gather(outdir, blocks)
    inst_cell = instances(circ, blocks, inputs)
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

    lo, hi, _ = floorplan(sizes)
    off = 2 * (RING_W + RING_GAP)     # blocks start inside both rings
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
        cell.paint_iu("metal4", x1 + 2000, y1 + RING_W + 20, x1 + 2400, y1 + RING_W + 100)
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
