"""Check, at start, the tools and the kit a command needs."""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path


class ToolError(RuntimeError):
    """A missing tool or kit: reported as one line, exit code 3."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def need(*tools: str) -> dict:
    """Return {tool: version text}; raise ToolError naming the first missing one."""
    found = {}
    for t in tools:
        if t == "pdk":
            p = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
            if not p.exists():
                raise ToolError(f"missing PDK: {p} not found (set PDK_ROOT to the folder holding sky130A)")
            found[t] = str(pdk_root() / "sky130A")
            continue
        exe = shutil.which(t)
        if not exe:
            raise ToolError(f"missing tool: {t} is not on PATH")
        found[t] = exe
        if t == "ngspice":
            import tempfile
            from . import guards
            from .runner import ToolFault, run_tool
            try:
                with tempfile.TemporaryDirectory() as td:
                    out = run_tool([exe, "--version"], Path(td), guards.VERSION_S,
                                   dict(block="tools", bench="version", stage="start", cond=t)).stdout
            except (OSError, ToolFault):
                out = ""
            m = re.search(r"ngspice-(\d+)", out)
            if not m or int(m.group(1)) < 45:
                raise ToolError(f"ngspice 45 or newer needed, found: {out.strip().splitlines()[0] if out.strip() else 'no version'}")
            found[t] = f"ngspice-{m.group(1)}"
    return found
