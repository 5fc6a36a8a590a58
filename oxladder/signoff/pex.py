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


def extract_pex(mag_dir: Path, cell: str, ports: list, name: str | None = None,
                out: Path | None = None, tolerance: float = 10, resistance: bool = True) -> dict:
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
ext2spice cthresh 0
ext2spice extresist on""" if resistance else """extract all
ext2spice lvs
ext2spice cthresh 0"""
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
