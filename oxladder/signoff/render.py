"""A PNG of a layout, drawn by KLayout in batch mode."""
from __future__ import annotations

from pathlib import Path

from .. import guards
from ..runner import run_tool


def png(gds: Path, out_png: Path, size: int = 500) -> Path:
    out_png = Path(out_png).resolve()
    out_png.parent.mkdir(parents=True, exist_ok=True)
    script = out_png.with_suffix(".klayout.py")
    script.write_text(
        "import pya\n"
        "lv = pya.LayoutView()\n"
        f"lv.load_layout({str(Path(gds).resolve())!r}, 0)\n"
        "lv.max_hier()\n"
        "lv.set_config('background-color', '#ffffff')\n"
        "lv.set_config('grid-visible', 'false')\n"
        "lv.zoom_fit()\n"
        f"lv.save_image({str(out_png)!r}, {size}, {size})\n")
    try:
        p = run_tool(["klayout", "-b", "-r", str(script)], out_png.parent, guards.KLAYOUT_S,
                     dict(block="layout", bench="render", stage="klayout", cond=out_png.stem))
    finally:
        script.unlink(missing_ok=True)
    if p.returncode != 0 or not out_png.exists():
        raise RuntimeError(f"klayout could not draw {gds}: {p.stderr.strip()[-300:]}")
    return out_png
