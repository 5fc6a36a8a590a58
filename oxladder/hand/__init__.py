"""`oxladder hand`: the hand analysis as code.

Prints (a) the report() of every block package under oxladder/blocks/ that has a hand.py,
then (b) the foundation's first cuts: op-amp system level (sympy + gm/ID tables), bandgap,
R-2R ladder and area budget.  Kit figures used by these (mismatch, gate noise, pnp Vbe(T))
are measured by ngspice on first use and cached in build/hand/ (oxladder.hand.kit); the gm/ID
tables build on first lookup (build/gmid/).
"""
from __future__ import annotations

import importlib
import pkgutil
import sys
import traceback
from pathlib import Path

SECTIONS = ("opamp_first_cut", "bandgap", "ladder", "area")


def block_reports() -> list[tuple[str, str, bool]]:
    import oxladder.blocks as blocks
    out = []
    for m in sorted(pkgutil.iter_modules(blocks.__path__), key=lambda m: m.name):
        if not m.ispkg or not (Path(blocks.__path__[0]) / m.name / "hand.py").exists():
            continue
        try:
            mod = importlib.import_module(f"oxladder.blocks.{m.name}.hand")
            if not hasattr(mod, "report"):
                out.append((m.name, "hand.py has no report()", False))
                continue
            out.append((m.name, mod.report(), True))
        except Exception as e:  # a broken block report is shown and fails the command
            out.append((m.name, f"error: {type(e).__name__}: {e}\n{traceback.format_exc(limit=3)}", False))
    return out


def own_reports() -> list[tuple[str, str, bool]]:
    out = []
    for name in SECTIONS:
        try:
            mod = importlib.import_module(f"oxladder.hand.{name}")
            out.append((name, mod.report(), True))
        except Exception as e:
            out.append((name, f"error: {type(e).__name__}: {e}\n{traceback.format_exc(limit=3)}", False))
    return out


def main(args=None) -> int:
    ok = True
    bar = "=" * 100
    for title, reps in (("BLOCK HAND ANALYSES (oxladder/blocks/*/hand.py)", block_reports()),
                        ("FOUNDATION FIRST CUTS (oxladder/hand/)", own_reports())):
        print(bar)
        print(title)
        print(bar)
        if not reps:
            print("  (none yet)")
        for name, text, good in reps:
            print(f"--- {name} ---")
            print(text)
            print()
            ok &= good
    sys.stdout.flush()
    return 0 if ok else 1
