"""Layout extraction (Magic) and LVS (netgen), judged strictly.

netgen's exit code means nothing (0 even when a file is missing).  A run
passes only when (kit-notes):
- the last ``Final result:`` says the circuits match uniquely,
- there is no "Property errors were found" and no ``**Mismatch**``,
- every entry of the JSON report has empty badnets, badelements and properties,
- both netlists and both reports exist.
"""
from __future__ import annotations

import json
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import guards, pdk
from ..runner import ToolFault, run_tool
from .magic import run_magic


def extract(mag_dir: Path, cell: str, out: Path | None = None) -> Path:
    """Hierarchical LVS netlist of <mag_dir>/<cell>.mag; .ext files go to <mag_dir>/ext."""
    mag_dir = Path(mag_dir).resolve()
    ext_dir = mag_dir / "ext"
    ext_dir.mkdir(exist_ok=True)
    for f in ext_dir.glob("*.ext"):
        f.unlink()
    out = Path(out or mag_dir / f"{cell}_lay.spice").resolve()
    if out.exists():
        out.unlink()
    tcl = f"""
addpath {mag_dir}
load {mag_dir}/{cell}.mag
select top cell
extract path {ext_dir}
extract all
ext2spice lvs
ext2spice -p {ext_dir} -o {out}
"""
    run_magic(tcl, mag_dir, f"extract_{cell}")
    if not out.exists():
        raise RuntimeError(f"extraction wrote no netlist for {cell} (see {mag_dir}/extract_{cell}.log)")
    return out


def netgen_setup() -> Path:
    return pdk.netgen_setup()


@dataclass
class LvsResult:
    cell: str
    passed: bool
    reasons: list = field(default_factory=list)
    report: str = ""
    seconds: float = 0.0

    def summary(self) -> str:
        state = "match" if self.passed else "FAIL: " + "; ".join(self.reasons[:4])
        return f"LVS {self.cell}: {state} [{self.seconds:.1f} s]"


def judge(out_txt: Path, out_json: Path) -> list:
    """Reasons the LVS failed; empty list = pass."""
    reasons = []
    if not Path(out_txt).exists():
        return [f"report {out_txt} missing"]
    text = Path(out_txt).read_text(errors="replace")
    finals = re.findall(r"Final result:\s*(.*)", text)
    if not finals:
        reasons.append("no 'Final result' in report")
    elif "Circuits match uniquely" not in finals[-1]:
        reasons.append(f"final result: {finals[-1].strip()}")
    if "Property errors were found" in text or re.search(r"property errors", text, re.I):
        reasons.append("property errors were found")
    if "**Mismatch**" in text:
        reasons.append("**Mismatch** lines in report")
    if re.search(r"Netlists do not match|Top level cell failed pin matching|not match", text):
        if not any("final result" in r for r in reasons):
            reasons.append("netgen reported a mismatch")
    if not Path(out_json).exists():
        reasons.append(f"JSON report {out_json} missing")
    else:
        try:
            data = json.loads(Path(out_json).read_text())
        except json.JSONDecodeError as e:
            reasons.append(f"JSON report unreadable: {e}")
            data = []
        if not data:
            reasons.append("JSON report empty")
        for entry in data if isinstance(data, list) else [data]:
            for key in ("badnets", "badelements", "properties"):
                if entry.get(key):
                    reasons.append(f"{key} not empty in {entry.get('name', '?')}")
    return reasons


def netgen_lvs(lay_spice: Path, lay_top: str, sch_spice: Path, sch_top: str, workdir: Path,
               name: str = "lvs") -> LvsResult:
    workdir = Path(workdir).resolve()
    out_txt = workdir / f"{name}.out"
    out_json = workdir / f"{name}.json"
    for f in (out_txt, out_json):
        if f.exists():
            f.unlink()
    t0 = time.monotonic()
    reasons = []
    for f in (lay_spice, sch_spice):
        if not Path(f).exists():
            reasons.append(f"netlist {f} missing")
    if not reasons:
        cmd = ["netgen", "-batch", "lvs", f"{Path(lay_spice).resolve()} {lay_top}",
               f"{Path(sch_spice).resolve()} {sch_top}", str(netgen_setup()), str(out_txt), "-json"]
        try:
            p = run_tool(cmd, workdir, guards.NETGEN_S, dict(block="layout", bench=name, stage="netgen",
                                                            cond=workdir.name),
                     priority=guards.LAYOUT_PRIORITY)
            (workdir / f"{name}.log").write_text(p.stdout + "\n" + p.stderr)
            reasons = judge(out_txt, out_json)
        except ToolFault as e:
            reasons = [str(e)]
    return LvsResult(lay_top, not reasons, reasons, str(out_txt), time.monotonic() - t0)


def schematic_spice(circuit, path: Path) -> Path:
    """The generator's netlist for netgen (plain SPICE back-end, see lvs_text)."""
    from oxladder.netlist import emit
    _, text = emit(circuit, backend="spice")
    Path(path).write_text(text)
    return Path(path)


def lvs_cell(mag_dir: Path, cell: str, circuit, name: str | None = None) -> LvsResult:
    mag_dir = Path(mag_dir).resolve()
    t0 = time.monotonic()
    try:
        lay = extract(mag_dir, cell)
    except Exception as e:  # noqa: BLE001
        return LvsResult(cell, False, [f"extraction failed: {e}"], seconds=time.monotonic() - t0)
    sch = schematic_spice(circuit, mag_dir / f"{circuit.name}_sch.spice")
    r = netgen_lvs(lay, cell, sch, circuit.name, mag_dir, name or f"lvs_{cell}")
    r.seconds = time.monotonic() - t0
    return r
