"""Layout checks the kit's decks do not make: guard rings closed, shields present.

Both read the GDS with KLayout (batch, Python macro), independent of the
writer that drew it:

- :func:`check_ring`: the p-tap (65/44) of the cell, merged, must have a hole
  that holds every transistor gate (poly AND diff) inside ``region``; a ring
  with a gap has no hole and fails.
- :func:`check_shield`: nets are traced with KLayout's netlist extractor over
  li/metal1/metal2/metal3 and their labels; each named net's metal1 and metal2
  must lie under metal3 of the shield net (e.g. vss).  A missing shield, one
  not tied to the shield net, or one that leaves part of a net bare, fails.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from .. import guards
from ..runner import run_tool

_RING = r'''
import pya, json
ly = pya.Layout(); ly.read(gds)
top = ly.cell(top_cell)
dbu = ly.dbu
def reg(l, d):
    return pya.Region(top.begin_shapes_rec(ly.layer(l, d)))
tap = reg(65, 44).merged()
if group == "":
    gates = reg(66, 20) & reg(65, 20)
else:   # another device group, e.g. poly resistors "66/13": the layers ANDed
    gates = None
    for ld in group.split(","):
        l, d = [int(v) for v in ld.split("/")]
        gates = reg(l, d) if gates is None else gates & reg(l, d)
if box != "":
    x1, y1, x2, y2 = [float(v) for v in box.split(",")]
    win = pya.Region(pya.Box(int(x1/dbu), int(y1/dbu), int(x2/dbu), int(y2/dbu)))
    gates = gates & win
ng = gates.count()
best = 0
holes = 0
for p in tap.each():
    for h in range(p.holes()):
        holes += 1
        hp = pya.Polygon([pt for pt in p.each_point_hole(h)])
        inside = (gates - pya.Region(hp)).count()
        best = max(best, ng - inside) if ng else best
        if ng and inside == 0:
            best = ng
print("RINGJSON " + json.dumps({"gates": ng, "enclosed": best, "holes": holes, "tap_polys": tap.count()}))
'''

_SHIELD = r'''
import pya, json
ly = pya.Layout(); ly.read(gds)
top = ly.cell(top_cell)
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))
L = {}
for name, (l, d) in {"li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
                     "m2": (69, 20), "via2": (69, 44), "m3": (70, 20)}.items():
    L[name] = l2n.make_layer(ly.layer(l, d), name)
T = {}
for name, (l, d) in {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}.items():
    T[name] = l2n.make_text_layer(ly.layer(l, d), name + "_lbl")
for n in L:
    l2n.connect(L[n])
for a, b in (("li", "mcon"), ("mcon", "m1"), ("m1", "via1"), ("via1", "m2"), ("m2", "via2"), ("via2", "m3")):
    l2n.connect(L[a], L[b])
for n in T:
    l2n.connect(L[n], T[n])
l2n.extract_netlist()
c = l2n.netlist().circuit_by_name(top_cell)
out = {"nets": {}, "shield_net_found": False}
sh = c.net_by_name(shield_net) if c else None
shield = pya.Region()
if sh is not None:
    out["shield_net_found"] = True
    shield = l2n.shapes_of_net(sh, L["m3"], True)
out["shield_area"] = shield.area() * ly.dbu * ly.dbu
for name in nets.split(","):
    net = c.net_by_name(name) if c else None
    if net is None:
        out["nets"][name] = {"found": False}
        continue
    metal = l2n.shapes_of_net(net, L["m1"], True) + l2n.shapes_of_net(net, L["m2"], True)
    bare = metal - shield
    out["nets"][name] = {"found": True, "area": metal.area() * ly.dbu ** 2, "bare": bare.area() * ly.dbu ** 2}
print("SHIELDJSON " + json.dumps(out))
'''


@dataclass
class CheckResult:
    name: str
    passed: bool
    detail: dict = field(default_factory=dict)
    reasons: list = field(default_factory=list)

    def summary(self):
        return f"{self.name}: {'pass' if self.passed else 'FAIL: ' + '; '.join(self.reasons)}"


def _run(script: str, tag: str, workdir: Path, **rd) -> dict:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    f = workdir / f"check_{tag}.py"
    f.write_text(script)
    cmd = ["klayout", "-b", "-r", str(f)]
    for k, v in rd.items():
        cmd += ["-rd", f"{k}={v}"]
    p = run_tool(cmd, workdir, guards.KLAYOUT_S, dict(block="layout", bench=f"{tag}_check", stage="klayout",
                                                     cond=workdir.name),
                     priority=guards.LAYOUT_PRIORITY)
    key = {"ring": "RINGJSON ", "shield": "SHIELDJSON "}[tag]
    for line in p.stdout.splitlines():
        if line.startswith(key):
            return json.loads(line[len(key):])
    raise RuntimeError(f"klayout {tag} check gave no result: {p.stderr.strip()[-300:]}")


def check_ring(gds: Path, top: str, region_um=None, name="guard ring", group: str = "") -> CheckResult:
    """region_um: (x1, y1, x2, y2) holding the device group, or None for the whole cell.
    group: the devices that must sit inside the ring, as GDS layers ANDed ("66/13"
    for poly resistors); empty = transistor gates (poly AND diff)."""
    box = ",".join(f"{v:g}" for v in region_um) if region_um else ""
    d = _run(_RING, "ring", Path(gds).resolve().parent, gds=Path(gds).resolve(), top_cell=top, box=box,
             group=group)
    reasons = []
    if d["gates"] == 0:
        reasons.append("no devices of the group (transistor gates by default) in the region")
    if d["holes"] == 0:
        reasons.append("tap ring is not closed (no enclosed hole)")
    elif d["enclosed"] < d["gates"]:
        reasons.append(f"only {d['enclosed']} of {d['gates']} gates inside a closed ring")
    return CheckResult(name, not reasons, d, reasons)


def check_shield(gds: Path, top: str, nets: list, shield_net: str = "vss", name="shield") -> CheckResult:
    d = _run(_SHIELD, "shield", Path(gds).resolve().parent, gds=Path(gds).resolve(), top_cell=top,
             nets=",".join(nets), shield_net=shield_net)
    reasons = []
    if not d["shield_net_found"]:
        reasons.append(f"shield net {shield_net} not found")
    elif d["shield_area"] <= 0:
        reasons.append(f"no metal3 on {shield_net}")
    for n, v in d["nets"].items():
        if not v.get("found"):
            reasons.append(f"net {n} not found")
        elif v["area"] <= 0:
            reasons.append(f"net {n} has no metal1/metal2")
        elif v["bare"] > 1e-6:
            reasons.append(f"net {n}: {v['bare']:.3g} um2 of metal not under the shield")
    return CheckResult(name, not reasons, d, reasons)
