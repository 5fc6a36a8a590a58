"""Bandgap datasheet plots from the simulation run directories (PNG)."""
from __future__ import annotations

import re
from pathlib import Path


def _load(path: Path):
    rows = []
    for line in path.read_text().splitlines():
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            continue
    return rows


def plots(build: Path, outdir: Path) -> list[tuple[str, str]]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sim = Path(build) / "sim" / "bandgap" / "sch"
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    out = []
    files = sorted((sim / "tempsweep").glob("*/vref_vs_temp.txt"))
    if files:
        fig, ax = plt.subplots(figsize=(7, 4.5))
        for f in files:
            d = _load(f)
            ax.plot([r[0] for r in d], [r[1] for r in d], label=f.parent.name, lw=1)
        ax.set_xlabel("temperature (C)")
        ax.set_ylabel("Vref (V)")
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=6, ncol=2)
        png = outdir / "bandgap_vref_vs_temp.png"
        fig.tight_layout()
        fig.savefig(png, dpi=120)
        plt.close(fig)
        out.append(("Bandgap Vref against temperature, every corner and supply run", png.name))
    # the 10 us ramp is the start-up row's case (docs/limits.md): the line at 20 us is where
    # Vref must be within 1 % of its DC value
    st = sorted((sim / "startup").glob("*/startup_ramp10us.txt"))
    if st:
        fig, axs = plt.subplots(1, 2, figsize=(10, 4))
        for f in st:
            d = _load(f)
            axs[0].plot([r[0] * 1e6 for r in d], [r[2] for r in d], lw=1, label=f.parent.name)
            f2 = f.with_name("startup_ramp1ms.txt")
            if f2.exists():
                d2 = _load(f2)
                axs[1].plot([r[0] * 1e3 for r in d2], [r[2] for r in d2], lw=1, label=f.parent.name)
        axs[0].axvline(20, color="k", lw=0.8, ls="--")
        axs[0].set_xlabel("time (us), supply ramp 10 us (judged from 20 us)")
        axs[1].set_xlabel("time (ms), supply ramp 1 ms")
        for a in axs:
            a.set_ylabel("Vref (V)")
            a.grid(True, alpha=0.3)
        if len(st) <= 10:
            axs[0].legend(fontsize=6)
        png = outdir / "bandgap_startup.png"
        fig.tight_layout()
        fig.savefig(png, dpi=120)
        plt.close(fig)
        out.append(("Bandgap start-up: Vref for supply ramps of 10 us and 1 ms", png.name))
    for log in sorted((sim / "tempsweep_mc").glob("*/ngspice.log")):
        vals = {"drift_ppm": [], "vref_27c": []}
        for line in log.read_text().splitlines():
            m = re.match(r"RESULT (\S+) (\S+)", line)
            if m and m.group(1) in vals:
                vals[m.group(1)].append(float(m.group(2)))
        if not vals["drift_ppm"]:
            continue
        fig, axs = plt.subplots(1, 2, figsize=(10, 4))
        axs[0].hist(vals["vref_27c"], bins=12)
        axs[0].set_xlabel("Vref at 27 C (V)")
        axs[1].hist(vals["drift_ppm"], bins=12)
        axs[1].axvline(50, color="r", ls="--")
        axs[1].set_xlabel("drift (ppm/C, box -40..125 C)")
        png = outdir / f"bandgap_mc_{log.parent.name}.png"
        fig.tight_layout()
        fig.savefig(png, dpi=120)
        plt.close(fig)
        out.append((f"Bandgap Monte Carlo ({log.parent.name}, {len(vals['drift_ppm'])} seeds)", png.name))
    return out
