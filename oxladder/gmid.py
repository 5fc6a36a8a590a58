"""gm/ID device tables for nfet_01v8 and pfet_01v8 from ngspice DC sweeps.

One ngspice run per process corner (tt ss ff sf fs, 27 C): every length sits in the same
netlist beside the others, so the kit library loads once and the gate sweep covers all of
them.  Per point the device's own operating-point internals are read
(``@m.xn3.msky130_fd_pr__nfet_01v8[gm]`` etc., see kit-notes): id, gm, gds, cgg, vdsat, vth.
Derived per point: gm/ID, ID/W, gm/gds (intrinsic gain), fT = gm / (2 pi cgg).

Tables are cached as ``build/gmid/<corner>.json`` and built on first use.

API (kept stable for the block designers)::

    from oxladder.gmid import load_tables, lookup
    t = load_tables("tt")
    lookup("nfet", 0.5, 12)   # -> dict(id_w, gm_gds, ft, vdsat, vgs, vth, gm_id, L)

``id_w`` is in A/um, ``ft`` in Hz, voltages in V (magnitudes for the pfet).
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .runner import ToolFault, fill_deck, lib_line, run_ngspice, scan_log

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).with_name("devices") / "gmid_sweep.spice"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0)   # um
W = 5.0          # um, one finger; tables are per um of width
VDS = 0.9        # |VDS|, V
VDD = 1.8
TEMP = 27.0
STEP = 0.005     # V
PARAMS = ("id", "gm", "gds", "cgg", "vdsat", "vth")
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
SCHEMA = 1


class TableError(RuntimeError):
    pass


def table_dir() -> Path:
    return Path(os.environ.get("OXLADDER_GMID_DIR", ROOT / "build" / "gmid"))


def _dev(dev: str) -> str:
    d = dev.lower().replace("sky130_fd_pr__", "")
    for k in MODELS:
        if d.startswith(k):
            return k
    raise ValueError(f"unknown device '{dev}' (nfet or pfet)")


def _inst(dev: str, i: int) -> str:
    return f"x{dev[0]}{i}"


def _vec(dev: str, i: int, p: str) -> str:
    return f"@m.{_inst(dev, i)}.m{MODELS[dev]}[{p}]"


def _short(dev: str, i: int, p: str) -> str:
    return f"{dev[0]}{i}_{p}"


def _stamp(lengths=LENGTHS) -> str:
    h = hashlib.sha256(DECK.read_bytes())
    h.update(repr((SCHEMA, lengths, W, VDS, VDD, TEMP, STEP, PARAMS)).encode())
    return h.hexdigest()[:16]


def make_deck(corner: str, lengths=LENGTHS, out: str = "sweep.txt") -> str:
    devices, saves, lets, vecs = [], [], [], []
    for i, L in enumerate(lengths):
        devices.append(f"{_inst('nfet', i)} dn g 0 0 {MODELS['nfet']} w={W:g} l={L:g}")
        devices.append(f"{_inst('pfet', i)} dp g vdd vdd {MODELS['pfet']} w={W:g} l={L:g}")
        for dev in MODELS:
            v = [_vec(dev, i, p) for p in PARAMS]
            saves.append("save " + " ".join(v))
            for p in PARAMS:
                lets.append(f"let {_short(dev, i, p)} = {_vec(dev, i, p)}")
                vecs.append(_short(dev, i, p))
    return fill_deck(DECK.read_text(), {
        "LIB": lib_line(corner), "TEMP": f"{TEMP:g}", "VDD": f"{VDD:g}",
        "VDS": f"{VDS:g}", "VDP": f"{VDD - VDS:g}", "STEP": f"{STEP:g}",
        "DEVICES": "\n".join(devices), "SAVES": "\n".join(saves), "OUT": out,
        "VECS": " ".join(vecs),
        "LETS": "\n".join(lets), "FIRST": vecs[0]})


def derive(vg: np.ndarray, raw: dict, dev: str) -> dict:
    """Raw device internals along the gate sweep -> the table columns of one device/length."""
    idd = np.abs(raw["id"])
    gm = np.abs(raw["gm"])
    gds = np.abs(raw["gds"])
    cgg = np.abs(raw["cgg"])
    vgs = vg if dev == "nfet" else VDD - vg
    tiny = 1e-30
    t = {
        "vgs": vgs, "id_w": idd / W, "gm_id": gm / np.maximum(idd, tiny),
        "gm_gds": gm / np.maximum(gds, tiny), "ft": gm / (2 * math.pi * np.maximum(cgg, tiny)),
        "vdsat": np.abs(raw["vdsat"]), "vth": np.abs(raw["vth"]),
        "gm_w": gm / W, "gds_w": gds / W, "cgg_w": cgg / W,
    }
    order = np.argsort(vgs)
    return {k: np.asarray(v)[order].tolist() for k, v in t.items()}


def build_corner(corner: str, lengths=LENGTHS, out_dir: Path | None = None) -> Path:
    if corner not in CORNERS:
        raise ValueError(f"unknown process corner '{corner}' (known: {' '.join(CORNERS)})")
    out_dir = Path(out_dir or table_dir())
    # own folder per process and thread: parallel test workers, and the flow's stages (threads)
    work = out_dir / "work" / f"{corner}.{os.getpid()}.{threading.get_ident()}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "deck.spice").write_text(make_deck(corner, lengths))
    try:
        p = run_ngspice("deck.spice", work, dict(block="gmid", bench="sweep", stage="tables", cond=corner))
    except ToolFault as e:
        raise TableError(f"gm/ID sweep at {corner}: {e}")
    log = p.stdout + "\n" + p.stderr
    (work / "ngspice.log").write_text(log)
    err = scan_log(log) or (f"ngspice exit code {p.returncode}" if p.returncode else "")
    if err or not (work / "sweep.txt").exists():
        raise TableError(f"gm/ID sweep at {corner} failed: {err or 'no output'} (see {work}/ngspice.log)")
    data = np.loadtxt(work / "sweep.txt", skiprows=1)
    names = (work / "sweep.txt").read_text().splitlines()[0].split()
    col = {n: j for j, n in enumerate(names)}
    vg = data[:, 0]
    npts = int(round(VDD / STEP)) + 1
    if len(vg) != npts:
        raise TableError(f"gm/ID sweep at {corner}: {len(vg)} points, expected {npts}")
    tables = {"corner": corner, "temp": TEMP, "vds": VDS, "w": W, "lengths": list(lengths),
              "stamp": _stamp(tuple(lengths)), "dev": {}}
    for dev in MODELS:
        tables["dev"][dev] = {}
        for i, L in enumerate(lengths):
            raw = {}
            for prm in PARAMS:
                name = _short(dev, i, prm)
                if name not in col:
                    raise TableError(f"gm/ID sweep at {corner}: vector {name} missing")
                raw[prm] = data[:, col[name]]
            tables["dev"][dev][f"{L:g}"] = derive(vg, raw, dev)
    path = out_dir / f"{corner}.json"
    tmp = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(json.dumps(tables))
    tmp.replace(path)
    shutil.rmtree(work, ignore_errors=True)
    return path


def sanity(t: dict) -> list[str]:
    """Physical checks of one corner's tables; returns the problems found (empty = sane).
      * gm/ID never above 1/UT (38.7 /V at 27 C); the strong branch runs from <= 3 up to
        at least 12 and stays <= 30 (moderate to strong inversion)
      * gm/ID falls monotonically with VGS in strong inversion (VGS > Vth + 0.1 V)
      * at fixed gm/ID a longer L gives a higher intrinsic gain gm/gds
      * ID/W and fT positive and rising with VGS on the strong branch"""
    bad = []
    for dev, byL in t["dev"].items():
        for key, c in byL.items():
            g = np.asarray(c["gm_id"])
            vgs = np.asarray(c["vgs"])
            idw = np.asarray(c["id_w"])
            tag = f"{t.get('corner', '?')} {dev} L={key}"
            meaningful = idw > 1e-9
            if np.any(g[meaningful] > 38.7):
                bad.append(f"{tag}: gm/ID {g[meaningful].max():.1f} above 1/UT")
            gb, cols = _strong_branch(c)
            if gb.min() > 3 or gb.max() < 12 or gb.max() > 30:
                bad.append(f"{tag}: strong branch gm/ID {gb.min():.1f}..{gb.max():.1f} not within 3..30 covering 3..12")
            si = vgs > np.asarray(c["vth"]) + 0.1
            if si.sum() < 5 or np.any(np.diff(g[si]) >= 0):
                bad.append(f"{tag}: gm/ID not monotonic falling with VGS in strong inversion")
            if np.any(np.diff(cols["id_w"]) <= 0) or np.any(cols["ft"] <= 0):
                bad.append(f"{tag}: ID/W or fT not rising/positive on the strong branch")
        keys = sorted(byL, key=float)
        for gid in ((12.0, 8.0) if dev == "nfet" else (10.0, 8.0)):
            prev = None
            for key in keys:
                try:
                    v = _at_length(t, dev, key, gid)["gm_gds"]
                except ValueError:
                    continue
                if prev is not None and v <= prev[1]:
                    bad.append(f"{t.get('corner', '?')} {dev}: gm/gds at gm/ID {gid:g} falls from L={prev[0]} "
                               f"({prev[1]:.0f}) to L={key} ({v:.0f})")
                prev = (key, v)
    return bad


def build(corners=CORNERS, out_dir: Path | None = None, workers: int | None = None) -> list[Path]:
    workers = workers or int(os.environ.get("OXLADDER_JOBS", 0)) or _cores()
    with ThreadPoolExecutor(max_workers=min(workers, len(corners))) as ex:
        return list(ex.map(lambda c: build_corner(c, out_dir=out_dir), corners))


_CACHE: dict = {}
_LOCKS: dict = {}
_LOCKS_LOCK = threading.Lock()


def load_tables(corner: str = "tt", out_dir: Path | None = None, rebuild: bool = False) -> dict:
    """The tables of one corner; built (one ngspice run, ~10 s) when missing or stale.  One
    thread of a process builds a corner's tables while the others wait for them (the flow's
    schematic and sign-off stages both ask for them at start)."""
    d = Path(out_dir or table_dir())
    path = d / f"{corner}.json"
    key = str(path)
    with _LOCKS_LOCK:
        lock = _LOCKS.setdefault(key, threading.Lock())
    with lock:
        return _load_tables(path, corner, d, rebuild)


def _load_tables(path: Path, corner: str, d: Path, rebuild: bool) -> dict:
    key = str(path)
    if not rebuild and key in _CACHE:
        return _CACHE[key]
    t = None
    if path.exists() and not rebuild:
        try:
            t = json.loads(path.read_text())
            if t.get("stamp") != _stamp(tuple(t.get("lengths", ()))):
                t = None
        except (ValueError, OSError):
            t = None
    if t is None:
        build_corner(corner, out_dir=d)
        t = json.loads(path.read_text())
    _CACHE[key] = t
    return t


def _strong_branch(c: dict) -> tuple[np.ndarray, dict]:
    """The monotonic tail of the curve: from the highest VGS downward as long as gm/ID keeps
    rising and the current stays above the leakage floor (1 nA/um).  On this branch gm/ID
    falls strictly with VGS, so every quantity is a function of gm/ID.  (The short pfet has a
    second, leakage-made bump in weak inversion; the tail stops before it.)"""
    gm_id = np.asarray(c["gm_id"])
    idw = np.asarray(c["id_w"])
    i = len(gm_id) - 1
    while i > 0 and gm_id[i - 1] > gm_id[i] and idw[i - 1] > 1e-9:
        i -= 1
    sel = slice(i, len(gm_id))
    return gm_id[sel], {k: np.asarray(v)[sel] for k, v in c.items()}


def _at_length(t: dict, dev: str, key: str, gm_id: float) -> dict:
    g, cols = _strong_branch(t["dev"][dev][key])
    # gm/ID strictly decreasing on this branch; np.interp wants increasing x
    if not (g.min() <= gm_id <= g.max()):
        raise ValueError(f"{dev} L={key}: gm/ID {gm_id:g} outside table range {g.min():.2f}..{g.max():.2f}")
    x = g[::-1]
    out = {k: float(np.interp(gm_id, x, np.asarray(v)[::-1])) for k, v in cols.items() if k != "gm_id"}
    return out


def lookup(dev: str, L: float, gm_id: float, corner: str = "tt", tables: dict | None = None) -> dict:
    """Device figures at gate length L (um) and gm/ID (1/V): dict(id_w [A/um], gm_gds,
    ft [Hz], vdsat [V], vgs [V], vth [V], gm_w, gds_w, cgg_w).  Between tabulated lengths it
    interpolates linearly in log(L); outside the tabulated lengths it raises ValueError."""
    dev = _dev(dev)
    t = tables or load_tables(corner)
    Ls = sorted(float(x) for x in t["dev"][dev])
    if not (Ls[0] - 1e-9 <= L <= Ls[-1] + 1e-9):
        raise ValueError(f"L={L:g} um outside the table ({Ls[0]:g}..{Ls[-1]:g})")
    j = int(np.searchsorted(Ls, L))
    if j < len(Ls) and abs(Ls[j] - L) < 1e-9:
        r = _at_length(t, dev, f"{Ls[j]:g}", gm_id)
    else:
        La, Lb = Ls[j - 1], Ls[j]
        a = _at_length(t, dev, f"{La:g}", gm_id)
        b = _at_length(t, dev, f"{Lb:g}", gm_id)
        f = (math.log(L) - math.log(La)) / (math.log(Lb) - math.log(La))
        r = {}
        for k in a:
            if k in ("id_w", "gm_gds", "ft", "gm_w", "gds_w", "cgg_w") and a[k] > 0 and b[k] > 0:
                r[k] = math.exp((1 - f) * math.log(a[k]) + f * math.log(b[k]))
            else:
                r[k] = (1 - f) * a[k] + f * b[k]
    r["gm_id"] = float(gm_id)
    r["L"] = float(L)
    return r


def at_current(dev: str, L: float, id_w: float, corner: str = "tt") -> dict:
    """Figures of a tabulated length L at a current density id_w (A/um), on the strong branch
    (moderate/strong inversion), by interpolation in log(id_w)."""
    dev = _dev(dev)
    t = load_tables(corner)
    key = f"{L:g}"
    if key not in t["dev"][dev]:
        raise ValueError(f"L={L:g} is not a tabulated length ({', '.join(t['dev'][dev])})")
    g, cols = _strong_branch(t["dev"][dev][key])
    x = np.log(cols["id_w"])
    if not (x.min() <= math.log(id_w) <= x.max()):
        raise ValueError(f"{dev} L={key}: ID/W {id_w:g} A/um outside the strong branch")
    r = {k: float(np.interp(math.log(id_w), x, np.asarray(v))) for k, v in cols.items()}
    r["L"] = float(L)
    return r


def size(dev: str, L: float, gm_id: float, gm: float | None = None, i_d: float | None = None,
         corner: str = "tt") -> dict:
    """Convenience: width (um) and current for a target gm or ID at (L, gm/ID)."""
    r = lookup(dev, L, gm_id, corner)
    if i_d is None:
        if gm is None:
            raise ValueError("give gm or i_d")
        i_d = gm / gm_id
    r.update(i_d=i_d, gm=i_d * gm_id, w=i_d / r["id_w"])
    return r


def plot(path: Path, corner: str = "tt") -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = load_tables(corner)
    fig, ax = plt.subplots(2, 2, figsize=(11, 8))
    cmap = plt.get_cmap("viridis")
    for dev, ls in (("nfet", "-"), ("pfet", "--")):
        for k, key in enumerate(t["dev"][dev]):
            c = t["dev"][dev][key]
            col = cmap(k / max(1, len(t["dev"][dev]) - 1))
            lab = f"{dev} L={key}" if dev == "nfet" or k == 0 else None
            g, s = _strong_branch(c)
            ax[0, 0].plot(c["vgs"], c["gm_id"], ls, color=col, label=f"{dev} L={key}")
            ax[0, 1].semilogy(g, s["id_w"] * 1e6, ls, color=col)
            ax[1, 0].semilogy(g, s["gm_gds"], ls, color=col)
            ax[1, 1].semilogy(g, s["ft"] / 1e9, ls, color=col)
    ax[0, 0].set(xlabel="|VGS| (V)", ylabel="gm/ID (1/V)", title=f"gm/ID vs VGS ({corner}, 27 C, |VDS|={VDS} V)")
    ax[0, 1].set(xlabel="gm/ID (1/V)", ylabel="ID/W (uA/um)", title="current density")
    ax[1, 0].set(xlabel="gm/ID (1/V)", ylabel="gm/gds", title="intrinsic gain")
    ax[1, 1].set(xlabel="gm/ID (1/V)", ylabel="fT (GHz)", title="fT = gm / (2 pi cgg)")
    for a in ax.flat:
        a.grid(True, which="both", alpha=0.3)
    ax[0, 0].legend(fontsize=6, ncol=2)
    fig.suptitle("sky130 nfet_01v8 (solid) / pfet_01v8 (dashed), W = 5 um")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def summary(corner: str = "tt", gm_ids=(8, 12, 16, 20)) -> str:
    t = load_tables(corner)
    lines = [f"gm/ID tables, corner {corner}, 27 C, |VDS| = {VDS} V",
             f"{'dev':5s} {'L um':>5s} {'gm/ID':>6s} {'ID/W uA/um':>11s} {'gm/gds':>7s} {'fT GHz':>7s} {'Vdsat':>6s} {'|VGS|':>6s}"]
    for dev in MODELS:
        for L in t["lengths"]:
            for g in gm_ids:
                try:
                    r = lookup(dev, L, g, tables=t)
                except ValueError:
                    continue
                lines.append(f"{dev:5s} {L:5g} {g:6g} {r['id_w']*1e6:11.3f} {r['gm_gds']:7.1f} "
                             f"{r['ft']/1e9:7.2f} {r['vdsat']:6.3f} {r['vgs']:6.3f}")
    return "\n".join(lines)


def main(args=None) -> int:
    corners = CORNERS
    if args is not None and getattr(args, "corners", None):
        want = [c for c in args.corners.split(",") if c]
        bad = [c for c in want if c not in CORNERS]
        if bad:
            from .config import InputError
            raise InputError(f"gm/ID tables exist for process corners {' '.join(CORNERS)} only, not {' '.join(bad)}")
        corners = tuple(want)
    try:
        paths = build(corners)
    except TableError as e:
        print(f"oxladder tables: error: {e}", file=sys.stderr)
        return 1
    _CACHE.clear()
    for p in paths:
        print(f"wrote {p}")
    png = plot(ROOT / "docs" / "gmid.png", "tt" if "tt" in corners else corners[0])
    print(f"wrote {png}")
    print(summary("tt" if "tt" in corners else corners[0]))
    return 0


if __name__ == "__main__":
    sys.exit(main())


def _cores() -> int:
    from .runner import default_workers
    return default_workers()
