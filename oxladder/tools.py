"""Check, at start, the tools and the kit a command needs."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from . import pdk


class ToolError(RuntimeError):
    """A missing tool or kit: reported as one line, exit code 3."""


def pdk_root() -> Path:
    return pdk.root()


def need(*tools: str) -> dict:
    """Return {tool: version text}; raise ToolError naming the first missing one."""
    found = {}
    for t in tools:
        if t == "pdk":
            why = pdk.problem()
            if why:
                raise ToolError(why)
            found[t] = str(pdk.kit_dir())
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
