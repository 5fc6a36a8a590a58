"""Kit numbers the hand analysis needs, measured once with ngspice and cached.

- Mismatch (``mismatch_mc.spice``): res_high_po pair ratio sigma for two geometries, nfet and
  pfet pair threshold sigma, from the kit's own Monte Carlo (section tt_mm, the single-load
  loop of kit-notes, seeds 1..N).  From these: A_R (%*um) and A_VT (mV*um) per 1/sqrt(area).
- Gate noise (``noise.spice``): input-referred noise density of single devices at a current,
  at 1 kHz .. 1 GHz, giving the flicker coefficient K (V^2*um^2 at 1 Hz) and the thermal
  excess factor gamma used by the op-amp first cut.

Every figure is taken from a real simulation; nothing is typed in.  Results are cached in
build/hand/kit_*.json with a stamp of the deck and its parameters.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import shutil
from pathlib import Path

import numpy as np

from ..runner import ToolFault, fill_deck, lib_line, run_ngspice, scan_log, parse_results

ROOT = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).with_name("decks")
K_B, Q, T0 = 1.380649e-23, 1.602176634e-19, 300.15

# res_high_po geometries for the mismatch pair: (model suffix, width um, l um)
RES_GEOMS = (("1p41", 1.41, 3.135), ("5p73", 5.73, 12.7), ("2p85", 2.85, 100.0))
MOS_PAIR = {"WN": 20.0, "LN": 1.0, "WP": 20.0, "LP": 1.0}
MC_SEEDS = 100
# noise devices: (name, dev, W um, L um, I A)
NOISE_DEVS = (
    ("n80x1", "nfet", 80.0, 1.0, 60e-6),
    ("n20x0.5", "nfet", 20.0, 0.5, 60e-6),
    ("n160x1", "nfet", 160.0, 1.0, 60e-6),
    ("p40x2", "pfet", 40.0, 2.0, 60e-6),
    ("p20x1", "pfet", 20.0, 1.0, 60e-6),
)


class KitError(RuntimeError):
    pass


def cache_dir() -> Path:
    return Path(os.environ.get("OXLADDER_HAND_DIR", ROOT / "build" / "hand"))


def _run(name: str, deck_text: str) -> tuple[str, Path]:
    work = cache_dir() / "work" / f"{name}.{os.getpid()}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "deck.spice").write_text(deck_text)
    try:
        p = run_ngspice("deck.spice", work, dict(block="hand", bench=name, stage="kit", cond="tt"))
    except ToolFault as e:
        raise KitError(f"{name}: {e}")
    log = p.stdout + "\n" + p.stderr
    (work / "ngspice.log").write_text(log)
    err = scan_log(log) or (f"ngspice exit code {p.returncode}" if p.returncode else "")
    if err:
        raise KitError(f"{name}: {err} (see {work}/ngspice.log)")
    return p.stdout, work


def _cached(name: str, stamp_src: str, fn):
    stamp = hashlib.sha256(stamp_src.encode()).hexdigest()[:16]
    path = cache_dir() / f"kit_{name}.json"
    if path.exists():
        try:
            d = json.loads(path.read_text())
            if d.get("stamp") == stamp:
                return d
        except ValueError:
            pass
    d = fn()
    shutil.rmtree(cache_dir() / "work" / f"{name}.{os.getpid()}", ignore_errors=True)
    d["stamp"] = stamp
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(json.dumps(d, indent=1))
    tmp.replace(path)
    return d


# ---------------------------------------------------------------- mismatch
def mismatch_deck(seeds: int = MC_SEEDS) -> str:
    res, vecs, meas, prints = [], [], [], []
    for k, (sfx, w, l) in enumerate(RES_GEOMS):
        res += [f"xra{k} a ba{k} 0 sky130_fd_pr__res_high_po_{sfx} l={l:g}", f"vma{k} ba{k} 0 0",
                f"xrb{k} a bb{k} 0 sky130_fd_pr__res_high_po_{sfx} l={l:g}", f"vmb{k} bb{k} 0 0"]
        vecs += [f"let dr{k} = vector(n)", f"let ra{k} = vector(n)"]
        meas += [f"  let dr{k}[run] = i(vmb{k}) / i(vma{k}) - 1", f"  let ra{k}[run] = 1 / i(vma{k})"]
        prints += ["let k = 0", "while k < n", f"  let a = dr{k}[k]", f"  let b = ra{k}[k]",
                   f"  echo RESULT dr{k} $&a", f"  echo RESULT r{k} $&b", "  let k = k + 1", "end"]
    subs = {"LIB": lib_line("tt_mm"), "TEMP": "27", "VDD": "1.8", "SEEDS": str(seeds),
            "RES": "\n".join(res), "VECTORS": "\n".join(vecs), "MEASURES": "\n".join(meas),
            "PRINTS": "\n".join(prints)}
    subs.update({k: f"{v:g}" for k, v in MOS_PAIR.items()})
    return fill_deck((DECKS / "mismatch_mc.spice").read_text(), subs)


def mismatch(seeds: int = MC_SEEDS) -> dict:
    deck = mismatch_deck(seeds)

    def go():
        out, _ = _run("mismatch", deck)
        r = parse_results(out)
        d = {"seeds": seeds, "res": [], "source": "ngspice MC, tt_mm, 27 C, seeds 1..%d" % seeds}
        for k, (sfx, w, l) in enumerate(RES_GEOMS):
            dr = np.array(r.get(f"dr{k}", []))
            if len(dr) != seeds:
                raise KitError(f"mismatch: {len(dr)} of {seeds} samples for resistor pair {k}")
            s_pair = float(np.std(dr, ddof=1))
            s_one = s_pair / math.sqrt(2)
            d["res"].append({"model": f"res_high_po_{sfx}", "w": w, "l": l,
                             "r_mean": float(np.mean(r[f"r{k}"])), "sigma_pair": s_pair,
                             "sigma_one": s_one, "a_r_pct_um": 100 * s_one * math.sqrt(w * l)})
        for dev, key, W, L in (("nfet", "dvth_n", MOS_PAIR["WN"], MOS_PAIR["LN"]),
                               ("pfet", "dvth_p", MOS_PAIR["WP"], MOS_PAIR["LP"])):
            dv = np.array(r.get(key, []))
            if len(dv) != seeds:
                raise KitError(f"mismatch: {len(dv)} of {seeds} samples for {dev} pair")
            s = float(np.std(dv, ddof=1))
            d[dev] = {"w": W, "l": L, "sigma_dvth": s, "a_vt_mv_um": 1e3 * s / math.sqrt(2) * math.sqrt(W * L)}
        return d
    return _cached("mismatch", deck, go)


# ---------------------------------------------------------------- gate noise
def noise_deck() -> str:
    from .. import gmid
    devs, ops, noises = [], [], []
    for k, (name, dev, W, L, I) in enumerate(NOISE_DEVS):
        vgs = gmid.at_current(dev, L, I / W)["vgs"]
        model = gmid.MODELS[dev]
        if dev == "nfet":
            devs += [f"vg{k} g{k} 0 {vgs:.5f} ac 1", f"vd{k} d{k} 0 0.9", f"vm{k} d{k} dd{k} 0",
                     f"x{k} dd{k} g{k} 0 0 {model} w={W:g} l={L:g}"]
        else:
            devs += [f"vg{k} g{k} vdd {-vgs:.5f} ac 1", f"vd{k} d{k} 0 0.9", f"vm{k} d{k} dd{k} 0",
                     f"x{k} dd{k} g{k} vdd vdd {model} w={W:g} l={L:g}"]
        devs.append(f"h{k} o{k} 0 vm{k} 1")
        ops += [f"let i{k} = abs(@m.x{k}.m{model}[id])", f"let g{k} = abs(@m.x{k}.m{model}[gm])",
                f"echo RESULT id{k} $&i{k}", f"echo RESULT gm{k} $&g{k}"]
        noises += [f"noise v(o{k}) vg{k} dec 10 1k 1g", f"setplot noise{2 * k + 1}",
                   f"wrdata noise{k}.txt inoise_spectrum"]
    return fill_deck((DECKS / "noise.spice").read_text(), {
        "LIB": lib_line("tt"), "TEMP": "27", "VDD": "1.8", "DEVICES": "\n".join(devs),
        "OPS": "\n".join(ops), "NOISES": "\n".join(noises)})


def gate_noise() -> dict:
    deck = noise_deck()

    def go():
        out, work = _run("noise", deck)
        r = parse_results(out)
        d = {"source": "ngspice .noise, tt, 27 C, |VDS| 0.9 V", "dev": {}}
        for k, (name, dev, W, L, I) in enumerate(NOISE_DEVS):
            f, vn = np.loadtxt(work / f"noise{k}.txt", unpack=True)[:2]
            at = lambda x: float(np.exp(np.interp(math.log(x), np.log(f), np.log(vn))))
            gm, idd = r[f"gm{k}"][0], r[f"id{k}"][0]
            v1m, v100m = at(1e6), at(1e8)
            kt = 4 * K_B * T0
            gamma = v100m ** 2 * gm / kt
            vf2 = max(v1m ** 2 - v100m ** 2, 0.0)
            d["dev"][name] = {"dev": dev, "w": W, "l": L, "id": idd, "gm": gm, "gm_id": gm / idd,
                              "vn_1mhz": v1m, "vn_10mhz": at(1e7), "vn_100mhz": v100m, "vn_1khz": at(1e3),
                              "gamma": gamma, "kf": vf2 * W * L * 1e6}
        return d
    return _cached("noise", deck, go)


def flicker_k(dev: str) -> float:
    """Mean flicker coefficient K (V^2 um^2 at 1 Hz, vf^2 = K/(W L f)) over measured devices."""
    ks = [v["kf"] for v in gate_noise()["dev"].values() if v["dev"] == dev]
    return float(np.mean(ks))


def gamma(dev: str) -> float:
    gs = [v["gamma"] for v in gate_noise()["dev"].values() if v["dev"] == dev]
    return float(np.mean(gs))


# ---------------------------------------------------------------- pnp Vbe(T)
def pnp_vbe(n: int = 8, ie: float = 1e-6) -> dict:
    """Vbe of one and of n parallel pnp_05v5_W3p40 over -40..125 C (1 C steps), at a fixed
    and at a PTAT emitter current (ie at 27 C), tt."""
    deck = fill_deck((DECKS / "pnp_vbe.spice").read_text(), {
        "LIB": lib_line("tt"), "N": str(n), "IE": f"{ie:g}"})

    def go():
        out, work = _run(f"pnp_vbe_{n}", deck)
        a = np.loadtxt(work / "vbe.txt", skiprows=1)
        if a.shape[0] != 166:
            raise KitError(f"pnp_vbe: {a.shape[0]} temperature points, expected 166")
        return {"source": "ngspice dc temp sweep, tt", "n": n, "ie": ie, "temp": a[:, 0].tolist(),
                "vbe1": a[:, 1].tolist(), "vben": a[:, 2].tolist(),
                "vbe1_ptat": a[:, 3].tolist(), "vben_ptat": a[:, 4].tolist()}
    return _cached(f"pnp_vbe_{n}", deck, go)
