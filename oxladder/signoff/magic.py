"""A small writer of Magic Tcl for SKY130 layouts, and the batch runner.

Coordinates given to :class:`Cell` are in um; the Tcl works in Magic internal
units (0.005 um with the kit's ``magscale 1 2``), so every coordinate is
snapped to the 5 nm manufacturing grid.

Kit facts this module obeys (kit-notes):
- devices come from the kit's generators, ``magic::gencell_create`` with at
  least one parameter (never ``{}``, which opens a dialog);
- an instance is moved with ``select cell; move to X Y``, which places the
  lower-left of its bounding box; its pin geometry is learnt once per device
  variant by :func:`probe`, which saves the generated cell to the build dir
  and reads its ``.mag``;
- ``sky130::subconn_guard_draw`` draws a p-tap ring on the box, internal units;
- only our own cells are saved (never ``writeall``: kit cells it loaded would
  be rewritten under $PDK_ROOT), and ``extract path`` always points into the
  build dir.
"""
from __future__ import annotations

import os
import re
from .. import guards, pdk
from ..runner import run_tool
import time
from dataclasses import dataclass, field
from pathlib import Path

UNIT = 0.005            # um per Magic internal unit (magscale 1 2)


def pdk_root() -> Path:
    return pdk.root()


def magicrc() -> Path:
    return pdk.magicrc()


def iu(x_um: float) -> int:
    """um -> internal units (5 nm grid)."""
    return int(round(x_um / UNIT))


class MagicError(RuntimeError):
    pass


def run_magic(tcl: str, workdir: Path, name: str = "run") -> str:
    """Run one Tcl script in Magic batch mode in ``workdir``; return stdout+stderr.

    The script is wrapped so that a Tcl error anywhere prints MAGIC_TCL_ERROR
    and the run is reported as failed (Magic itself exits 0 regardless).
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # No file locking: parallel Magic runs open the same kit cells, and a lock held by
    # one made another's save of a probed kit cell fail ("locked by another user").
    body = "locking disable\n" + tcl.rstrip() + "\n"
    wrapped = ("if {[catch {\n" + body + "} err]} {\n  puts \"MAGIC_TCL_ERROR: $err\"\n}\n"
               "puts MAGIC_SCRIPT_DONE\nquit -noprompt\n")
    script = workdir / f"{name}.tcl"
    script.write_text(wrapped)
    p = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name], workdir,
                 guards.MAGIC_S, dict(block="layout", bench=name, stage="magic", cond=workdir.name),
                 priority=guards.LAYOUT_PRIORITY)
    log = p.stdout + "\n" + p.stderr
    (workdir / f"{name}.log").write_text(log)
    if "MAGIC_TCL_ERROR" in log:
        line = [l for l in log.splitlines() if "MAGIC_TCL_ERROR" in l][0]
        raise MagicError(f"{script}: {line}")
    bad = [l for l in log.splitlines() if "for writing" in l or "couldn't be written" in l]
    if bad:
        raise MagicError(f"{script}: {bad[0]}")
    if "MAGIC_SCRIPT_DONE" not in log:
        raise MagicError(f"{script}: Magic did not finish the script (see {name}.log)")
    return log


# ---------------------------------------------------------------------------
# device probing: the generated cell's own geometry, read from its .mag
@dataclass
class DeviceGeom:
    gencell: str
    params: dict
    bbox: tuple                 # (x1, y1, x2, y2) internal units, cell coords
    rects: dict                 # layer -> [(x1, y1, x2, y2)] cell coords

    def local(self, layer):
        """Rects of a layer relative to the bbox lower-left (internal units)."""
        x0, y0 = self.bbox[0], self.bbox[1]
        return [(a - x0, b - y0, c - x0, d - y0) for a, b, c, d in self.rects.get(layer, [])]

    @property
    def size(self):
        return self.bbox[2] - self.bbox[0], self.bbox[3] - self.bbox[1]


def params_tcl(params: dict) -> str:
    if not params:
        raise MagicError("gencell_create needs at least one parameter (an empty {} opens a dialog)")
    def val(v):
        return format(v, ".6g") if isinstance(v, float) else str(v)
    return "{" + " ".join(f"{k} {val(v)}" for k, v in params.items()) + "}"


def parse_mag(text: str) -> dict:
    """{layer: [rect]} in Magic internal units (0.005 um).

    Magic saves a cell at the coarsest scale its geometry allows: ``magscale 1 2``
    is internal units, ``magscale 1 1`` is twice as coarse."""
    rects, layer = {}, None
    m = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    num, den = (int(m.group(1)), int(m.group(2))) if m else (1, 1)
    if (2 * num) % den:
        raise MagicError(f"magscale {num} {den} is finer than the 5 nm grid")
    f = 2 * num // den
    for line in text.splitlines():
        m = re.match(r"<< (\S+) >>", line)
        if m:
            layer = m.group(1)
            continue
        if line.startswith("rect ") and layer not in (None, "checkpaint"):
            x1, y1, x2, y2 = (f * int(v) for v in line.split()[1:5])
            rects.setdefault(layer, []).append((x1, y1, x2, y2))
    return rects


_PROBE_CACHE: dict = {}


def probe(devices: list, workdir: Path) -> list:
    """devices: [(gencell, params)] -> [DeviceGeom], one Magic run for all new ones."""
    keys = [(g, params_tcl(p)) for g, p in devices]
    todo = [k for k in dict.fromkeys(keys) if k not in _PROBE_CACHE]
    if todo:
        workdir = Path(workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        lines = ["load oxprobe", "units internal"]
        for n, (g, ptcl) in enumerate(todo):
            lines += [
                "box 0 0 0 0",
                f"set i [magic::gencell_create {g} sky130 {ptcl}]",
                "set c [instance list celldef $i]",
                "select cell $i",
                f"puts \"PROBE {n} $c [box values]\"",
                f"load $c", f"save {workdir}/probe_{n}.mag", "load oxprobe",
            ]
        log = run_magic("\n".join(lines), workdir, "probe")
        cells = {}
        for line in log.splitlines():
            m = re.match(r"PROBE (\d+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)", line)
            if m:
                cells[int(m.group(1))] = (m.group(2), tuple(int(m.group(i)) for i in range(3, 7)))
        for n, k in enumerate(todo):
            if n not in cells:
                raise MagicError(f"probe of {k} failed (see {workdir}/probe.log)")
            rects = parse_mag((workdir / f"probe_{n}.mag").read_text())
            sel = cells[n][1]
            xs = [r[0] for v in rects.values() for r in v] + [r[2] for v in rects.values() for r in v]
            ys = [r[1] for v in rects.values() for r in v] + [r[3] for v in rects.values() for r in v]
            bbox = (min(xs), min(ys), max(xs), max(ys))
            if (bbox[2] - bbox[0], bbox[3] - bbox[1]) != (sel[2] - sel[0], sel[3] - sel[1]):
                raise MagicError(f"probe {k}: paint bbox {bbox} differs from instance bbox {sel}")
            _PROBE_CACHE[k] = DeviceGeom(k[0], dict(devices[keys.index(k)][1]), bbox, rects)
    return [_PROBE_CACHE[k] for k in keys]


# ---------------------------------------------------------------------------
@dataclass
class Placed:
    name: str
    geom: DeviceGeom
    x: int                      # bbox lower-left, internal units
    y: int

    def rects(self, layer):
        return [(a + self.x, b + self.y, c + self.x, d + self.y) for a, b, c, d in self.geom.local(layer)]

    @property
    def bbox(self):
        w, h = self.geom.size
        return (self.x, self.y, self.x + w, self.y + h)


@dataclass
class Cell:
    """One layout cell described as Magic Tcl. All public coordinates in um."""
    name: str
    lines: list = field(default_factory=list)
    placed: dict = field(default_factory=dict)
    shapes: list = field(default_factory=list)     # (layer, rect iu) for our own paint
    ports: list = field(default_factory=list)

    def __post_init__(self):
        self.lines += [f"load {self.name}", "units internal", "box 0 0 0 0"]

    # devices
    def device(self, name: str, geom: DeviceGeom, x_um: float, y_um: float) -> Placed:
        x, y = iu(x_um), iu(y_um)
        self.lines += [
            "box 0 0 0 0",
            f"set i [magic::gencell_create {geom.gencell} sky130 {params_tcl(geom.params)}]",
            "select cell $i", f"move to {x} {y}", f"identify {name}",
        ]
        p = Placed(name, geom, x, y)
        self.placed[name] = p
        return p

    # paint, in internal units (ints) or um (floats via the *_um methods)
    def paint_iu(self, layer: str, x1: int, y1: int, x2: int, y2: int):
        x1, x2 = sorted((int(x1), int(x2)))
        y1, y2 = sorted((int(y1), int(y2)))
        if x1 == x2 or y1 == y2:
            return
        self.lines += [f"box values {x1} {y1} {x2} {y2}", f"paint {layer}"]
        self.shapes.append((layer, (x1, y1, x2, y2)))

    def paint(self, layer: str, x1: float, y1: float, x2: float, y2: float):
        self.paint_iu(layer, iu(x1), iu(y1), iu(x2), iu(y2))

    def erase_iu(self, layer: str, x1, y1, x2, y2):
        self.lines += [f"box values {int(x1)} {int(y1)} {int(x2)} {int(y2)}", f"erase {layer}"]

    def via1_iu(self, cx: int, cy: int):
        """via1 with 0.32 um metal1/metal2 pads (via.4a/5a surround met in all directions)."""
        self.paint_iu("metal1", cx - 32, cy - 32, cx + 32, cy + 32)
        self.paint_iu("metal2", cx - 32, cy - 32, cx + 32, cy + 32)
        self.paint_iu("via1", cx - 26, cy - 26, cx + 26, cy + 26)

    def via2_iu(self, cx: int, cy: int):
        """via2 0.28 with a 0.38 metal2 pad and a 0.40 metal3 pad."""
        self.paint_iu("metal2", cx - 38, cy - 38, cx + 38, cy + 38)
        self.paint_iu("metal3", cx - 40, cy - 40, cx + 40, cy + 40)
        self.paint_iu("via2", cx - 28, cy - 28, cx + 28, cy + 28)

    def mcon_iu(self, cx: int, cy: int):
        """li -> metal1 contact: 0.17 mcon, 0.29 metal1 pad, 0.23 li pad."""
        self.paint_iu("locali", cx - 23, cy - 23, cx + 23, cy + 23)
        self.paint_iu("metal1", cx - 29, cy - 29, cx + 29, cy + 29)
        self.paint_iu("mcon", cx - 17, cy - 17, cx + 17, cy + 17)

    def guard_ring_iu(self, x1: int, y1: int, x2: int, y2: int, gaps=()):
        """p-tap guard ring drawn by the kit on the box (centre-line of the ring).

        gaps: [(x1, y1, x2, y2)] areas erased afterwards (fault planting only)."""
        self.lines += ["units internal", f"box values {x1} {y1} {x2} {y2}", "sky130::subconn_guard_draw"]
        for g in gaps:
            for layer in ("locali", "psc", "psd"):
                self.erase_iu(layer, *g)
        self.shapes.append(("guard_ring", (x1, y1, x2, y2)))

    def label_iu(self, text: str, layer: str, x1, y1, x2, y2, port=True):
        """A label on (our own) paint of `layer` under it; a port when port=True."""
        self.paint_iu(layer, x1, y1, x2, y2)
        self.lines += [f"box values {int(x1)} {int(y1)} {int(x2)} {int(y2)}",
                       f"label {text} c {layer}"]
        if port:
            self.lines += [f"port make {len(self.ports) + 1}"]
            self.ports.append(text)

    # output
    def tcl(self, outdir: Path, gds=True, mag=True) -> str:
        """The whole script: draw, then save our cells (.mag) and the GDS."""
        outdir = Path(outdir).resolve()
        out = list(self.lines)
        out += [f"load {self.name}", "select top cell", "box values 0 0 0 0"]
        if mag:
            # only cells made here: the top and the generated devices
            # (never writeall: it would also rewrite kit cells under $PDK_ROOT)
            out += [
                f"foreach c [cellname list children {self.name}] {{",
                f"  set fp [cellname list filepath $c]",
                f"  if {{[string first libs.ref $fp] >= 0 || [string first {pdk_root()} $fp] >= 0}} {{",
                f"    puts \"KIT_CELL_SKIPPED $c\"; continue }}",
                f"  cellname filepath $c {outdir}",
                f"  load $c; save $c",
                "}",
                f"load {self.name}",
                f"save {outdir}/{self.name}.mag",
            ]
        if gds:
            out += [f"load {self.name}", f"gds write {outdir}/{self.name}.gds"]
        return "\n".join(out)

    def build(self, outdir: Path) -> dict:
        outdir = Path(outdir).resolve()
        outdir.mkdir(parents=True, exist_ok=True)
        # a fresh start: Magic would otherwise load stale .mag files of the same names
        for pat in ("*.mag", "*.gds", "*.ext", "*.spice", "*.lyrdb"):
            for f in outdir.glob(pat):
                f.unlink()
        t0 = time.monotonic()
        log = run_magic(self.tcl(outdir), outdir, f"build_{self.name}")
        gds = outdir / f"{self.name}.gds"
        if not gds.exists():
            raise MagicError(f"no GDS written for {self.name} (see {outdir}/build_{self.name}.log)")
        return {"gds": gds, "mag": outdir / f"{self.name}.mag", "dir": outdir,
                "seconds": time.monotonic() - t0, "log": log}
