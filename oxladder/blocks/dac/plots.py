"""Datasheet figures of the DAC from the bench outputs a run left in its work dirs.

  python -m oxladder.blocks.dac.plots BUILD_SIM_DIR OUT_DIR
BUILD_SIM_DIR is <build>/sim (the runner's tree: dac/sch/<bench>/<condition>/).
Writes inl_dnl.png (every corner), step.png and noise.png when the files exist.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np


def _load(path: Path):
    return np.loadtxt(path, ndmin=2)


def inl_dnl(vd: np.ndarray):
    n = len(vd)
    lsb = (vd[-1] - vd[0]) / (n - 1)
    inl = (vd - vd[0]) / lsb - np.arange(n)
    dnl = np.diff(vd) / lsb - 1
    return inl, dnl


def make(sim: Path, out: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sim, out = Path(sim), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    made = []
    sweeps = sorted((sim / "dac" / "sch" / "codesweep").glob("*/ngspice.log"))
    if sweeps:
        fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
        for f in sweeps:
            d = np.array([[float(x) for x in l.split()[1:4]] for l in f.read_text().splitlines()
                          if l.startswith("SWEEP ")])
            inl, dnl = inl_dnl(d[:, 1])
            ax[0].plot(inl, label=f.parent.name, lw=0.8)
            ax[1].plot(np.arange(1, len(d)), dnl, lw=0.8)
        for a, name in zip(ax, ("INL", "DNL")):
            a.axhline(0.5, color="r", ls="--", lw=0.6)
            a.axhline(-0.5, color="r", ls="--", lw=0.6)
            a.set_ylabel(f"{name} / LSB")
        ax[1].set_xlabel("code")
        ax[0].legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(out / "inl_dnl.png", dpi=120)
        made.append(out / "inl_dnl.png")
    steps = sorted((sim / "dac" / "sch" / "step").glob("*/step.dat"))
    if steps:
        fig, ax = plt.subplots(1, 2, figsize=(9, 3.5))
        for f in steps:
            d = _load(f)
            ax[0].plot(d[:, 0] * 1e9, d[:, 1], lw=0.8, label=f.parent.name)
            ax[1].plot(d[:, 2] * 1e9, d[:, 3] * 1e3, lw=0.8)
        ax[0].set_title("full-scale step"); ax[0].set_ylabel("outp-outn / V")
        ax[1].set_title("major-carry step"); ax[1].set_ylabel("outp-outn / mV")
        for a in ax:
            a.set_xlabel("t / ns")
        ax[0].legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(out / "step.png", dpi=120)
        made.append(out / "step.png")
    noises = sorted((sim / "dac" / "sch" / "noise").glob("*/noise.dat"))
    if noises:
        fig, ax = plt.subplots(figsize=(6, 3.5))
        for f in noises:
            d = _load(f)
            ax.loglog(d[:, 0], d[:, 1] * 1e9, lw=0.8, label=f.parent.name)
        ax.set_xlabel("f / Hz"); ax.set_ylabel("output noise / nV/rtHz (differential)")
        ax.legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(out / "noise.png", dpi=120)
        made.append(out / "noise.png")
    return made


if __name__ == "__main__":
    for p in make(Path(sys.argv[1]), Path(sys.argv[2])):
        print(p)
