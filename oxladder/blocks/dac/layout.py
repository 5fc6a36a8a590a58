"""The differential R-2R ladder laid out by the tool (Magic Tcl through oxladder.signoff).

Every device comes from the generator's Circuit (generator.generate), flattened:
the bit-switch and code-inverter subcircuits become plain devices named
``<instance>_<device>``; LVS runs against that flattened Circuit plus one
layout-only dummy unit (see below).

Floorplan, bottom to top, every row centred on x = 0:

  inverter nfets   inva0 invb0 inva1 ... (16)
  inverter pfets
  switch nfets     swp0 swn0 swp1 swn1 ... swpt swnt (18)
  switch pfets     two rows (P-ladder switches, N-ladder switches)
  p-tap guard ring around the resistor row
    resistor row   D D | 25 + Dc + 25 | D D      (55 unit res_high_po)
  ports, a grounded metal3 shield (vss) over the resistor row, its buses and
  the routing columns in that band (every piece of outp/outn metal)

Common centroid: the 50 active units (25 per ladder) sit on offsets -25..+25
around a centre dummy Dc.  The P ladder holds the symmetric pairs (-k, +k) for
odd k >= 5 plus the singles -3, +1, +2; the N ladder holds the pairs for even
k >= 4 plus -2, -1, +3.  Both sets sum to zero offset: the two ladders share
one centroid exactly, and P and N alternate along the row.  Within a ladder,
the MSB units are nearest the centre.  The four generator dummies sit two at
each end of the row; Dc (all pins on vss) is the only layout addition.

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
from oxladder.signoff.place import BUS_W, RowDevice, RowPlan

from . import generator, hand

FAULTS = ("leg_2r_open", "spacing_cut", "no_shield", "ring_gap")
NGEN = "sky130_fd_pr__nfet_01v8"
PGEN = "sky130_fd_pr__pfet_01v8"
GRID = 0.005
CENTRE_DUMMY = "rcdum"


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


def centroid_slots(n_active: int = 25):
    """{offset: 'P'|'N'} for offsets -n..+n except 0 (the centre dummy)."""
    slot = {}
    for k in range(1, n_active + 1):
        side = "P" if k % 2 else "N"
        slot[-k] = slot[k] = side
    # 13 odd pairs would give P 26 units: move pairs 1 and 3 to a balanced split
    slot.update({-3: "P", 1: "P", 2: "P", 3: "N", -1: "N", -2: "N"})
    return slot


def unit_order(side: str, N: int) -> list:
    """Unit resistor names of one ladder, MSB first (nearest the centre first)."""
    out = []
    for i in range(N - 1, -1, -1):
        out += [f"r{side}leg{i}b", f"r{side}leg{i}a"]
        if i < N - 1:
            out.append(f"r{side}rung{i}")
    return out + [f"r{side}t0", f"r{side}t1"]


# which of a unit's two nets goes on the bottom pad (towards the switch rows)
def _orient(name, nets):
    a, b = nets["p"], nets["n"]
    def low(n):
        return n.startswith(("pl", "nl")) or n in ("ptl", "ntl")
    if "leg" in name and name.endswith("a"):     # pl - pm: switch side down
        return (a, b) if low(a) else (b, a)
    if "leg" in name:                            # pm - pn: pm up
        return (b, a) if a.startswith(("pm", "nm")) else (a, b)
    if name[2] == "t":                           # t0: pn0 - ptm (ptm up); t1: ptm - ptl (ptl down)
        if low(a) or low(b):
            return (a, b) if low(a) else (b, a)
        return (b, a) if a.endswith("tm") else (a, b)
    return a, b                                  # rung: lower node down, upper node up


def layout(outdir: Path, inputs=None, faults=(), name=None) -> dict:
    bad = set(faults) - set(FAULTS)
    if bad:
        raise ValueError(f"unknown dac layout faults {sorted(bad)}; known {FAULTS}")
    outdir = Path(outdir)
    inputs = _inputs(inputs)
    circ = lvs_circuit(inputs)
    N = hand.design(inputs).resolution
    name = name or circ.name
    devs = {d.name: d for d in circ.devices}
    nets_of = {d.name: dict(d.pins) for d in circ.devices}

    # ---- rows of device names
    inv_n = [f"inv{ab}{i}_mn" for i in range(N) for ab in "ab"]
    inv_p = [f"inv{ab}{i}_mp" for i in range(N) for ab in "ab"]
    sw_n = [f"sw{s}{i}_mn" for i in list(range(N)) + ["t"] for s in "pn"]
    sw_pp = [f"swp{i}_mp" for i in list(range(N)) + ["t"]]
    sw_pn = [f"swn{i}_mp" for i in list(range(N)) + ["t"]]
    slots = centroid_slots(len(unit_order("p", N)))
    order = {"P": unit_order("p", N), "N": unit_order("n", N)}
    by_offset = {}
    for side in "PN":
        offs = sorted([o for o, s in slots.items() if s == side], key=lambda o: (abs(o), o))
        by_offset.update(zip(offs, order[side]))
    K = max(slots)
    res_row = ["rpdum0", "rndum0"] + [by_offset[o] for o in range(-K, 0)] + [CENTRE_DUMMY] + \
              [by_offset[o] for o in range(1, K + 1)] + ["rndum1", "rpdum1"]
    rows = [("n", inv_n), ("p", inv_p), ("n", sw_n), ("p", sw_pp), ("p", sw_pn), ("r", res_row)]
    placed = {n for _, r in rows for n in r}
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
        if d.kind == "mos":
            return RowDevice(n, geom(n), d=nets["d"], g=nets["g"], s=nets["s"], b=nets["b"])
        lo, hi = _orient(n, nets)
        op = ("p",) if ("leg_2r_open" in faults and n == f"rpleg{N - 1}b") else ()
        return RowDevice(n, geom(n), p=lo, n=hi, open_pins=op)

    cell = M.Cell(name)
    plan = RowPlan(cell)
    y = 0
    ring = None
    for kind, r in rows:
        rd = [rowdev(n) for n in r]
        if kind == "r":
            y0 = y + 300
            y = plan.row(rd, y=y0, center=0)
            x1, _, x2, _ = plan.rows[-1]
            ring = (x1 - 160, y0 - 160, x2 + 160, y - plan.row_space + 160)
            y = plan.vss_ring(cell, ring, gap="ring_gap" in faults)
        else:
            y = plan.row(rd, y=y, center=0, gap=0)

    ports = list(generator.generate(inputs).ports)
    col_order = [p for p in ports if p in plan.buses] + [n for n in plan.buses if n not in ports]
    cols = plan.join(col_order, extra_x=400)
    top_y = plan.extent[3] + 200
    for net in ports:
        if net not in cols:
            raise ValueError(f"port {net} has no metal in the layout")
        cx, lo, hi = cols[net]
        cell.paint_iu("metal1", cx - 32, hi, cx + 32, top_y + 32)
        cell.label_iu(net, "metal1", cx - 32, top_y - 32, cx + 32, top_y + 32)
    # grounded metal3 shield over the resistor row band (its buses, the output
    # nets' buses and columns, up to the ports), tied to the vss column
    vx = cols["vss"][0]
    shield = (ring[0] + 100, ring[1] + 100, plan.extent[2] + 100, top_y + 60)
    if "no_shield" not in faults:
        cell.via1_iu(vx, top_y)
        cell.via2_iu(vx, top_y)
        cell.paint_iu("metal3", *shield)
    if "spacing_cut" in faults:
        by = min(yy for yy, _ in plan.buses["vss"])
        bx = min(xx for yy, xx in plan.buses["vss"] if yy == by) - 32
        cell.paint_iu("metal2", bx - 14 - 80, by - BUS_W // 2, bx - 14, by + 48)
    res = cell.build(outdir)
    x1, y1, x2, y2 = plan.extent
    w_um, h_um = (x2 - x1) * GRID, (top_y + 60 - y1) * GRID
    rx1, ry1, rx2, ry2 = ring
    res.update(name=name, circuit=circ, ring=ring, plan=plan, ports=ports, res_row=res_row,
               shield=shield, width_um=w_um, height_um=h_um, area_um2=w_um * h_um,
               ring_um=((rx2 - rx1) * GRID, (ry2 - ry1) * GRID))
    return res


def extracted_netlist(res: dict) -> str:
    """The layout's device-level extraction (Magic ``ext2spice lvs``, no parasitics)
    as SPICE text defining a subckt named like the schematic, with its port order,
    so the dac benches run on it unchanged (file key "dac.spice")."""
    import re

    from oxladder.signoff import lvs
    name, ports = res["name"], res["ports"]
    path = Path(res["dir"]) / f"{name}_lay.spice"
    if not path.exists():
        path = lvs.extract(res["dir"], name)
    text = path.read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"{path}: no subckt {name}")
    lay_ports = m.group(1).split()
    missing = [p for p in ports if p not in lay_ports]
    if missing:
        raise RuntimeError(f"{path}: ports {missing} have no label in the layout")
    core = f"{name}__lay"
    text = re.sub(rf"^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{core}", text, flags=re.M | re.I)
    text = re.sub(rf"^(\.ends)\s+{re.escape(name)}\b", r"\1", text, flags=re.M | re.I)
    conn = [p if p in ports else f"laync_{p}" for p in lay_ports]
    return (f"* {name}: device-level extraction of the layout (no parasitics)\n" + text +
            f"\n.subckt {name} {' '.join(ports)}\nxlay {' '.join(conn)} {core}\n.ends {name}\n")
