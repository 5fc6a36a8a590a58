"""Op-amp datasheet: a generated Markdown file with its plots, from a results file and the
simulation folders the flow left under <build>/sim.

    python -m oxladder.blocks.opamp.datasheet [--build build] [--out build/datasheet/opamp]

Every figure printed comes from results.json (the checker's numbers); the plots read the
waveform files the decks wrote (loopgain.txt, noise.txt) and the Monte Carlo samples.
"""
from __future__ import annotations

import argparse
import json
import math
from pathlib import Path

import numpy as np

from oxladder import spec as specmod

from . import hand

# the seed paper's reported figures (as quoted in the issue)
PAPER = {
    "opamp.dc_gain": "107 dB",
    "opamp.ugb": "57.48 MHz",
    "opamp.phase_margin": "64.83 deg",
    "opamp.swing": "about 3 V",
}


def _read_wrdata(path: Path) -> dict:
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    return {n: data[:, i] for i, n in enumerate(names)}


def _plots(sim: Path, out: Path, rows: list) -> list[str]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    made = []
    # loop gain: schematic and (when the sign-off stage ran) extracted, on one axis
    curves = []
    for stage, style in (("sch", "-"), ("pex", ":")):
        lg = sim / "opamp" / stage / "loopgain" / "tt_27C_1v8" / "loopgain.txt"
        if lg.exists():
            curves.append((stage, style, _read_wrdata(lg)))
    if curves:
        fig, ax = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
        for stage, style, d in curves:
            f = d["f"]
            ax[0].semilogx(f, d["tdb"], style, label=f"loop gain T, {stage} (probe, unity feedback)")
            ax[1].semilogx(f, d["tph"], style, label=f"T, {stage}")
            if stage == "sch":
                ax[0].semilogx(f, d["adb"], "--", label="open-loop A, sch (servo)")
                ax[1].semilogx(f, d["aph"], "--", label="A, sch")
        ax[0].axhline(0, color="k", lw=0.5)
        ax[0].set_ylabel("dB")
        ax[0].legend(fontsize=8)
        ax[1].axhline(-180, color="k", lw=0.5)
        ax[1].set_ylabel("phase (deg)")
        ax[1].set_xlabel("Hz")
        ax[0].set_title("op-amp loop gain, tt 27 C 1.8 V, 2 pF per output"
                        + (": schematic and extracted" if len(curves) > 1 else ": schematic"))
        for a in ax:
            a.grid(True, which="both", alpha=0.3)
        fig.tight_layout()
        fig.savefig(out / "opamp_bode.png", dpi=90)
        plt.close(fig)
        made.append("opamp_bode.png")
    nz = sim / "opamp" / "sch" / "noise" / "tt_27C_1v8" / "noise.txt"
    if nz.exists():
        d = _read_wrdata(nz)
        fig, ax = plt.subplots(figsize=(8, 4))
        ax.loglog(d["f"], d["en"])
        ax.axhline(15, color="r", lw=0.8, label="limit 15 nV/rtHz at 1 MHz")
        ax.axvline(1e6, color="k", lw=0.5)
        ax.set(xlabel="Hz", ylabel="nV/rtHz", title="input-referred noise, tt 27 C")
        ax.grid(True, which="both", alpha=0.3)
        ax.legend()
        fig.tight_layout()
        fig.savefig(out / "opamp_noise.png", dpi=90)
        plt.close(fig)
        made.append("opamp_noise.png")
    mc = [r for r in rows if r["block"] == "opamp" and r["bench"] == "mc" and r.get("samples")]
    if mc:
        fig, ax = plt.subplots(1, len(mc), figsize=(4 * len(mc), 3.5))
        ax = np.atleast_1d(ax)
        for a, r in zip(ax, mc):
            a.hist(r["samples"], bins=min(20, max(5, len(r["samples"]) // 2)))
            a.set(title=f"{r['measure']} ({len(r['samples'])} seeds)", xlabel=r["unit"])
        fig.tight_layout()
        fig.savefig(out / "opamp_mc.png", dpi=90)
        plt.close(fig)
        made.append("opamp_mc.png")
    return made


def build(results_path: Path, sim: Path, out: Path) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    data = json.loads(Path(results_path).read_text())
    rows = [r for r in data["rows"] if r["block"] == "opamp" and r.get("spec_id")]
    srows = [r for r in specmod.load() if r.block == "opamp"]
    lines = ["# Op-amp datasheet (generated)", "",
             "Two-stage fully differential op-amp, SKY130 nfet_01v8/pfet_01v8, 1.8 V, "
             "2 pF per output.  Numbers below are read from `results.json`; nothing is typed in.", "",
             "| row | specified | limit | typical (tt 27 C 1.8 V) | worst corner | worst value | verdict | seed paper |",
             "|---|---|---|---|---|---|---|---|"]
    for s in srows:
        mine = [r for r in rows if r["spec_id"] == s.id and isinstance(r.get("value"), (int, float))]
        errs = [r for r in rows if r["spec_id"] == s.id and r.get("error")]
        typ = [r for r in mine if r["corner"] in ("tt_27C_1v8", "mc_tt_27C_1v8")]
        tv = f"{typ[0]['value']:.4g}" if typ else "-"
        if mine:
            w = min(mine, key=lambda r: s.margin(r["value"]))
            wc, wv = w["corner"], f"{w['value']:.4g}"
            ok = all(r["pass"] for r in mine) and not errs
        else:
            wc, wv, ok = "-", "-", False
        verdict = "PASS" if ok else ("ERROR" if errs else "FAIL")
        lines.append(f"| {s.id} | {s.brief_text()} | {s.limit_text()} | {tv} {s.unit} | {wc} | "
                     f"{wv} {s.unit} | {verdict} | {PAPER.get(s.id, '-')} |")
    lines += ["", f"Corners run: {', '.join(sorted({r['corner'] for r in rows}))}", ""]
    for png in _plots(Path(sim), out, rows):
        lines += [f"![{png}]({png})", ""]
    lines += ["## Hand analysis", "", "```", hand.report(), "```", ""]
    path = out / "opamp_datasheet.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default="build")
    ap.add_argument("--results")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    b = Path(a.build)
    p = build(Path(a.results) if a.results else b / "results.json", b / "sim",
              Path(a.out) if a.out else b / "datasheet" / "opamp")
    print(p)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
