"""Parasitic extraction, flattened R and C (kit-notes recipe), as a SPICE subckt.

The cell is flattened first (hierarchical extresist leaves networks
dangling), then extracted with resistance; the result is wrapped in a
subckt named like the schematic with the schematic's port order, so a bench
written for the schematic (stage "sch") runs on it unchanged (stage "pex").
"""
from __future__ import annotations

import re
import time
from pathlib import Path

from .magic import run_magic

# The extraction settings docs/limits.md records ("Conditions and settings"): Magic's extresist
# tolerance, and ext2spice's capacitance threshold in fF (0: every capacitance is written).
EXTRESIST_TOLERANCE = 10
CTHRESH_FF = 0


def extract_pex(mag_dir: Path, cell: str, ports: list, name: str | None = None,
                out: Path | None = None, tolerance: float = EXTRESIST_TOLERANCE, resistance: bool = True) -> dict:
    """Return {"path", "text", "seconds", "resistors", "capacitors"}.

    ports: the schematic's port order; every one must be a label in the layout.
    resistance=False: devices and wiring capacitance only (no extresist), for a cell whose
    R+C netlist is too big to simulate (the top: see oxladder/blocks/top/signoff.py)."""
    mag_dir = Path(mag_dir).resolve()
    name = name or cell
    flat = f"{cell}_flat"
    pdir = mag_dir / "pex"
    pdir.mkdir(exist_ok=True)
    for f in list(pdir.glob("*")):
        if f.is_file():
            f.unlink()
    raw = pdir / f"{flat}.spice"
    r_on = f"""extract do resistance
extract all
ext2sim labels on
ext2sim -p {pdir}
extresist tolerance {tolerance}
extresist all
ext2spice lvs
ext2spice cthresh {CTHRESH_FF}
ext2spice extresist on""" if resistance else f"""extract all
ext2spice lvs
ext2spice cthresh {CTHRESH_FF}"""
    tcl = f"""
addpath {mag_dir}
load {mag_dir}/{cell}.mag
select top cell
flatten {flat}
load {flat}
cellname filepath {flat} {pdir}
select top cell
extract path {pdir}
{r_on}
ext2spice -p {pdir} -o {raw}
"""
    t0 = time.monotonic()
    run_magic(tcl, pdir, f"pex_{cell}")
    if not raw.exists():
        raise RuntimeError(f"PEX wrote no netlist for {cell} (see {pdir}/pex_{cell}.log)")
    kind = "R+C extraction" if resistance else "C-only extraction (no wiring resistance)"
    body = wrap_layout_subckt(raw.read_text(), flat, name, ports,
                              header=f"{name}: flattened {kind} of layout cell {cell} (Magic)",
                              where=f"PEX of {cell}")
    text = body
    out = Path(out or mag_dir / f"{name}_pex.spice")
    out.write_text(body)
    nr = len(re.findall(r"^R\S*\s", text, re.M))
    nc = len(re.findall(r"^C\S*\s", text, re.M))
    return {"path": out, "text": body, "seconds": time.monotonic() - t0, "resistors": nr, "capacitors": nc}


def wrap_layout_subckt(text: str, cell: str, name: str, ports: list, header: str = "",
                       where: str = "") -> str:
    """SPICE text of an extracted layout cell (subckt ``cell``) -> the same sub-circuit
    renamed ``name`` with the schematic's port order (``ports``), so a bench written for
    the schematic runs on it unchanged.  The extraction's own nets stay one level down,
    as in the schematic: a label on an internal net (say ``vg``) is ``xdut.vg`` in both,
    so a bench's .ic or probe on an internal node means the same net at sch and pex.

    Every schematic port must be a port (label) of the layout cell; a layout-only port
    (e.g. a substrate node named by Magic) becomes a net local to the sub-circuit."""
    where = where or cell
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"{where}: extracted netlist has no subckt {cell}")
    lay_ports = m.group(1).split()
    missing = [p for p in ports if p not in lay_ports]
    if missing:
        raise RuntimeError(f"{where}: ports {missing} have no label in the layout")
    text = text[:m.start()] + f".subckt {name} {' '.join(ports)}" + text[m.end():]
    text = re.sub(rf"^(\.ends)\s+{re.escape(cell)}\b", rf"\1 {name}", text, flags=re.M | re.I)
    return (f"* {header}\n" if header else "") + text


def as_pex(bench, files: dict):
    """A copy of a runner Bench whose netlist files are replaced by extracted
    ones ({file name: SPICE text}, each defining the same subckt names), stage "pex"."""
    import dataclasses
    unknown = set(files) - set(bench.netlists)
    if unknown:
        raise KeyError(f"bench {bench.name} has no netlist file(s) {sorted(unknown)}")
    return dataclasses.replace(bench, netlists={**bench.netlists, **files}, stage="pex")


def pex_jobs(jobs: list, files: dict, only: tuple | None = None) -> list:
    """[(Bench, [Condition])] of a block -> the same jobs on the extracted netlist
    (stage "pex"), for the benches whose netlist files include every key of
    ``files`` (and, if given, whose name is in ``only``)."""
    out = []
    for bench, conds in jobs:
        if only is not None and bench.name not in only:
            continue
        if set(files) <= set(bench.netlists):
            out.append((as_pex(bench, files), conds))
    return out


def _value(tok: str) -> float:
    """A SPICE number as Magic's ext2spice writes it (plain, or with f/p/n/u/m/k suffix)."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", tok)
    if not m:
        raise ValueError(f"not a SPICE number: {tok}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    return float(m.group(1)) * scale[m.group(2).lower()]


def reduce_rc(text: str, rmin: float, cmin: float = 0.0) -> dict:
    """Reduce an extracted R+C sub-circuit (the text wrap_layout_subckt gives):

    - every wiring resistor below ``rmin`` ohm is shorted (its two nodes become one; a
      port keeps its name; a resistor that would join two ports stays);
    - capacitors between the same two nodes are summed; a capacitor below ``cmin`` farad,
      or with both ends on one node, is dropped.

    Devices (X lines) keep their nodes, renamed.  Returns {"text", "resistors",
    "capacitors", "shorted", "nodes_merged"}."""
    text = re.sub(r"\n\+", " ", text)
    lines = text.splitlines()
    ports: set = {"0"}          # ground keeps its name too
    for l in lines:
        if l.lower().startswith(".subckt"):
            ports |= set(l.split()[2:])
    parent: dict = {}

    def find(a):
        root = a
        while parent.get(root, root) != root:
            root = parent[root]
        while parent.get(a, a) != root:
            parent[a], a = root, parent[a]
        return root

    shorted, n_merged = set(), 0
    for i, l in enumerate(lines):
        t = l.split()
        if len(t) >= 4 and t[0][0] in "Rr" and _value(t[3]) < rmin:
            a, b = find(t[1]), find(t[2])
            if a == b:
                shorted.add(i)
                continue
            if a in ports and b in ports:
                continue
            if b in ports:
                a, b = b, a
            parent[b] = a
            shorted.add(i)
            n_merged += 1
    out, caps, order = [], {}, []
    for i, l in enumerate(lines):
        t = l.split()
        if i in shorted:
            continue
        if not t or t[0].startswith("*") or t[0].startswith("."):
            out.append(l)
            continue
        if t[0][0] in "Cc" and len(t) >= 4:
            a, b = sorted((find(t[1]), find(t[2])))
            c = _value(t[3])
            if a == b:
                continue
            if (a, b) not in caps:
                order.append((a, b))
                caps[(a, b)] = 0.0
            caps[(a, b)] += c
            continue
        # R and X lines: rename node tokens (a token with '=' is a parameter)
        out.append(" ".join([t[0]] + [find(x) if "=" not in x else x for x in t[1:]]))
    ends = [j for j, l in enumerate(out) if l.lower().startswith(".ends")]
    at = ends[-1] if ends else len(out)
    cl = [f"Cr{k} {a} {b} {caps[(a, b)]:.6g}" for k, (a, b) in enumerate(order) if caps[(a, b)] >= max(cmin, 1e-30)]
    out[at:at] = cl
    body = "\n".join(out) + "\n"
    return {"text": body, "resistors": len(re.findall(r"^R\S*\s", body, re.M)),
            "capacitors": len(cl), "shorted": len(shorted), "nodes_merged": n_merged}
