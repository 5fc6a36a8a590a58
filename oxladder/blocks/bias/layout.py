"""Bias mirrors laid out by the tool (Magic Tcl through oxladder.signoff).

Every device comes from the generator's Circuit (names, nets, sizes); LVS runs
against that same Circuit.  Floorplan, bottom to top, each row centred on x = 0:

  nfet row     MN1 copies (2 left, 2 right) around MN0, cascodes MN0C / MN1C the same way
  pfet row     MP1 / MP2 copies interleaved (common centroid A B B A | A B B A),
  pfet row     MP1C / MP2C the same
  res row      RB, RP

Each MOS unit carries its own tap ring (guard 1) with the body routed as a net
(vss for nfets, vdd for pfets).  Nets join on metal1 columns at the right
(oxladder.signoff.place.RowPlan), where the port labels sit.

Layout faults (named options): spacing_cut (a metal2 notch next to the vss bus:
DRC), mirror_2x (one MP2 unit drawn at twice its width: LVS property error, the
layout image of the generator's bias_mirror_2x), net_short (iop bridged to ibg: LVS).
"""
from __future__ import annotations

from pathlib import Path

from oxladder.signoff import magic as M
from oxladder.signoff.place import RowDevice, RowPlan, check_faults, device_units

from . import generator

FAULTS = ("spacing_cut", "mirror_2x", "net_short")
NGEN = "sky130_fd_pr__nfet_01v8"
PGEN = "sky130_fd_pr__pfet_01v8"
GRID = 0.005


def _g(x):
    return round(round(x / GRID) * GRID, 4)


def gencell_of(dev, wscale=1.0):
    p = dev.params
    if dev.kind == "mos":
        gen = NGEN if "nfet" in dev.model else PGEN
        return gen, {"w": _g(p["w"] / p["nf"] * wscale), "l": p["l"], "nf": p["nf"], "guard": 1,
                     "topc": 0, "botc": 1, "viagl": 100, "viagr": 100}
    if dev.kind == "res":
        return dev.model, {"l": _g(p["l"]), "guard": 0}
    raise ValueError(f"{dev.name}: no layout for device kind {dev.kind}")


def _interleave(a: list, b: list) -> list:
    """Common-centroid order of two unit lists: A B B A A B B A ..."""
    out, i, j, k = [], 0, 0, 0
    while i < len(a) or j < len(b):
        pat = (a, b, b, a)[k % 4]
        if pat is a and i < len(a):
            out.append(a[i])
            i += 1
        elif pat is b and j < len(b):
            out.append(b[j])
            j += 1
        elif i < len(a):
            out.append(a[i])
            i += 1
        else:
            out.append(b[j])
            j += 1
        k += 1
    return out


def layout(outdir: Path, inputs=None, faults=(), name=None) -> dict:
    check_faults("bias", faults, FAULTS)
    outdir = Path(outdir)
    circ = generator.generate(inputs)
    name = name or circ.name
    devs = {d.name: d for d in circ.devices}

    def units(n):
        return device_units(circ, n)

    rows = [
        ("n", _interleave(units("MN1")[:2], units("MN0")) + units("MN1")[2:]),
        ("n", _interleave(units("MN1C")[:2], units("MN0C")) + units("MN1C")[2:]),
        ("p", _interleave(units("MP1"), units("MP2"))),
        ("p", _interleave(units("MP1C"), units("MP2C"))),
        ("r", [("RB_0", "RB"), ("RP_0", "RP")]),
    ]
    placed_names = {n for _, r in rows for _, n in r}
    extra = [u for n in devs if n not in placed_names for u in units(n)]
    if extra:
        rows.append(("extra", extra))

    missized = "MP2_0" if "mirror_2x" in faults else None
    want = {}
    for _, r in rows:
        for inst, n in r:
            key = (n, inst == missized)
            want[key] = gencell_of(devs[n], 2.0 if inst == missized else 1.0)
    keys = list(want)
    G = dict(zip(keys, M.probe([want[k] for k in keys], outdir / "probe")))

    cell = M.Cell(name)
    plan = RowPlan(cell)
    y = 0
    for kind, r in rows:
        rd = []
        for inst, n in r:
            d = devs[n]
            nets = dict(d.pins)
            geom = G[(n, inst == missized)]
            if d.kind == "mos":
                rd.append(RowDevice(inst, geom, d=nets["d"], g=nets["g"], s=nets["s"], b=nets["b"]))
            else:
                rd.append(RowDevice(inst, geom, p=nets["p"], n=nets["n"]))
        y = plan.row(rd, y=y, center=0, gap=0 if kind in ("n", "p") else None)

    order = [p for p in ("vss", "vdd", "ibg", "iop") if p in plan.buses]
    order += [n for n in plan.buses if n not in order]
    cols = plan.join(order)
    top_y = plan.port_pins(cell, cols, circ.ports)
    if "net_short" in faults:
        plan.short_ports(cell, cols, "iop", "ibg", top_y)
    if "spacing_cut" in faults:
        plan.spacing_cut(cell)
    res = cell.build(outdir)
    res.update(name=name, circuit=circ, plan=plan, extra=[i for i, _ in extra],
               area_um2=plan.bbox_area_um2(GRID))
    return res
