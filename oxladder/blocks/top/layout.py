"""Top-level floorplan of the whole subsystem (Magic Tcl through oxladder.signoff).

What it does today (a floorplan, not a routed top):
- builds every block's layout with the block's own writer, each in its own build
  sub-directory: bandgap, bias, op-amp, the ladder (dac), and a "glue" cell
  holding every kit device the top generator (oxladder/blocks/top/generator.py)
  and the DAC's buffered wrapper (dac.generator.generate_buffered: Rin, Rf, Cf) draw
  outside the blocks: bias mirror, follower, RC filter, strings, Rin/Rf, Cf, Riso,
  C_DEC.  The glue cell is laid out in rows (oxladder.signoff.place.RowPlan) and
  routed internally, its most common MIM unit as an array over the rows (the
  bandgap's _cap_array).  Against glue_circuit() it is DRC clean and matches in LVS
  except for MIM properties: the top generator asks for MIM units of 35.21 / 38.58 um
  sides, and the kit's cap_mim_m3_1 generator draws at most 30 um, so the drawn
  units are 30 x 30 (the generator has to split its MIMs into units of <= 30 um);
- places one sub-cell (Magic ``getcell``) per block instance of the top generator's
  Circuit (instances(): today xbg, xbias, and inside the DAC wrapper xdac_xlad and
  xdac_xoa, the output op-amp), plus the glue cell, packed in shelves by a small
  search for the smallest outline (at most one instance turned 90 degrees), 2 um apart;
- draws a vss ring (outer) and a vdd ring (inner) in metal4 round the blocks,
  labelled as the top's vdd / vss ports.

What it does NOT do yet: the nets between blocks (vref/ibg/iop/refp/refn/vcm, the
bias currents, the bits and the outputs) are not routed, and the blocks' vdd/vss
pins are not tied to the rings, so the top cell does not match the top generator in
LVS.  The area (the outline of this cell) is real; top LVS is not done.

Layout faults: spacing_cut (a metal4 notch 0.1 um from the vss ring: DRC).
"""
from __future__ import annotations

import copy
import itertools
import re
import shutil
from pathlib import Path

from oxladder.netlist import Circuit
from oxladder.signoff import magic as M
from oxladder.signoff.place import RowDevice, RowPlan

from . import generator

FAULTS = ("spacing_cut",)
GRID = 0.005
BLOCK_GAP = 400          # 2 um between blocks (nwell.2a 1.27, capm.11 metal3 keep-out 1.34)
RING_W = 200             # 1 um metal4 rings
RING_GAP = 200           # 1 um ring to ring and ring to blocks
GLUE_ROW_MAX = 40000     # 200 um
MAX_ASPECT = 2.0         # outline sides within 2:1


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


def glue_layout(outdir: Path, inputs=None) -> dict:
    """The glue devices in rows: nfets, pfets, resistors by model, MIMs (RowPlan)."""
    from oxladder.blocks.bandgap.layout import _cap_array, gencell_of
    circ = glue_circuit(inputs)
    devs = {d.name: d for d in circ.devices}
    units = [(f"{d.name}_{k}", d.name) for d in circ.devices for k in range(int(d.params.get("m", 1)))]
    want = {n: gencell_of(devs[n]) for _, n in units}
    keys = list(want)
    G = dict(zip(keys, M.probe([want[k] for k in keys], Path(outdir) / "probe")))
    # MIMs: the most common unit size goes into an array over the rows (as the bandgap's);
    # the others get a row of their own above it
    mims = [d.name for d in circ.devices if d.kind == "mim"]
    sizes = {}
    for n in mims:
        sizes.setdefault(G[n].size, []).append(n)
    arr = max(sizes.values(), key=lambda v: sum(int(devs[n].params.get("m", 1)) for n in v)) if mims else []
    groups = {}
    for inst, n in units:
        d = devs[n]
        if n in arr:
            continue
        key = (0, d.model) if d.kind == "mos" else (1, "res") if d.kind == "res" else (3, "mim")
        groups.setdefault(key, []).append((inst, n))
    cell = M.Cell(circ.name)
    plan = RowPlan(cell)

    def rowdev(inst, n):
        d = devs[n]
        nets = dict(d.pins)
        if d.kind == "mos":
            return RowDevice(inst, G[n], d=nets["d"], g=nets["g"], s=nets["s"], b=nets["b"])
        if d.kind == "res":
            return RowDevice(inst, G[n], p=nets["p"], n=nets["n"])
        return RowDevice(inst, G[n], c0=nets["c0"], c1=nets["c1"])

    y = 0
    for key, g in sorted(groups.items()):
        if key[0] == 3 and arr:     # the array first, then the odd MIMs clear of it
            _cap_array(cell, plan, [[u for u in units if u[1] == n] for n in arr], G, devs)
            y = plan.extent[3] + 400
            arr = []
        chunk, width, rows = [], 0, []
        for inst, n in g:
            w = G[n].size[0] + plan.gap
            if chunk and width + w > GLUE_ROW_MAX:
                rows.append(chunk)
                chunk, width = [], 0
            chunk.append((inst, n))
            width += w
        if chunk:
            rows.append(chunk)
        for r in rows:
            rd = [rowdev(i, n) for i, n in r]
            y = plan.row(rd, y=y, center=0, gap=0 if rd[0].kind == "mos" else None)
    if arr:
        _cap_array(cell, plan, [[u for u in units if u[1] == n] for n in arr], G, devs)
    order = [p for p in ("vss", "vdd") if p in plan.buses]
    order += [n for n in plan.buses if n not in order]
    cols = plan.join(order)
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


def floorplan(sizes: dict, gap: int = BLOCK_GAP, aspect: float = MAX_ASPECT):
    """Shelf packing: every order of the instances and every split into shelves;
    the smallest outline with sides within ``aspect`` of each other wins.
    sizes: {inst: (w, h)}.  Returns ({inst: (x, y)}, (W, H))."""
    names = sorted(sizes)
    best = None
    for perm in itertools.permutations(names):
        for cut in range(1 << (len(perm) - 1)):
            shelves, cur = [], [perm[0]]
            for i, n in enumerate(perm[1:]):
                if cut >> i & 1:
                    shelves.append(cur)
                    cur = []
                cur.append(n)
            shelves.append(cur)
            W = max(sum(sizes[n][0] for n in s) + gap * (len(s) - 1) for s in shelves)
            H = sum(max(sizes[n][1] for n in s) for s in shelves) + gap * (len(shelves) - 1)
            if max(W, H) > aspect * min(W, H):
                continue
            if best is None or W * H < best[0]:
                best = (W * H, shelves, W, H)
    _, shelves, W, H = best
    pos, y = {}, 0
    for s in shelves:
        x = 0
        for n in s:
            pos[n] = (x, y)
            x += sizes[n][0] + gap
        y += max(sizes[n][1] for n in s) + gap
    return pos, (W, H)


def layout(outdir: Path, inputs=None, faults=(), name=None, blocks: dict | None = None) -> dict:
    """The top floorplan in outdir.  ``blocks`` (a previous result's "blocks") reuses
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
    # the floorplan, with at most one instance turned by 90 degrees (the best of these)
    best = None
    for rot in [None] + sorted(sizes):
        sz = {i: (v[::-1] if i == rot else v) for i, v in sizes.items()}
        p, (w, h) = floorplan(sz)
        if best is None or w * h < best[0]:
            best = (w * h, rot, p, (w, h))
    _, rot, pos, (W, H) = best
    off = 2 * (RING_W + RING_GAP)     # blocks start inside both rings
    cell = M.Cell(name)
    cell.lines += [f"addpath {outdir}"]
    for i, c in inst_cell.items():
        x, y = pos[i]
        cell.lines += ["box 0 0 0 0", f"getcell {c}", f"identify {i}", f"select cell {i}"]
        if i == rot:
            cell.lines += ["rotate 90"]
        cell.lines += [f"move to {x + off} {y + off}"]
    # rings: vss outer, vdd inner (metal4), centre-lines on the outline
    X2, Y2 = W + 2 * off, H + 2 * off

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
            "circuit": circ, "area_um2": area, "blocks": blocks, "positions": pos, "sizes": sizes,
            "outline_iu": (0, 0, X2, Y2), "rotated": rot, "routed": False}
