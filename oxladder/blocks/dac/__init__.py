"""DAC block: differential voltage-mode R-2R ladder (see generator.py, hand.py)."""
from __future__ import annotations

from pathlib import Path

from oxladder import conditions
from oxladder.netlist import emit
from oxladder.runner import Bench

from . import hand
from .generator import FAULTS, generate

BENCH_DIR = Path(__file__).with_name("benches")
IBIAS_A = 20e-6     # op-amp ibias port current (into the pin), per oxladder/blocks/opamp


def _bit_lines(N, vdd_expr="v(vdd)"):
    """Bench-only code sources: bit i of the swept code voltage v(code) (held at n + 0.5 so
    floor() never meets an integer edge), so that one `dc` sweep steps through every code
    from the previous code's solution.  An `op` per code (the old loop) started each code
    from nothing: 28 min against 4 min for the extracted ladder at tt, the same INL/DNL to
    five digits (measured)."""
    return "vcode code 0 0\n" + "\n".join(f"bd{i} d{i} 0 v = {vdd_expr} * (floor(v(code) / {2 ** i}) - 2 * floor(v(code) / {2 ** (i + 1)}))"
                     for i in range(N))


def _metrics():
    return (BENCH_DIR / "metrics.inc").read_text().replace("${VOCM}", f"{hand.VOCM:g}")


def _buffered_netlist(inputs, faults):
    """(circuit, text) of the ladder + op-amp buffer.  The op-amp comes from its own block; if
    it cannot be generated the error stands (no unbuffered stand-in)."""
    from .generator import generate_buffered
    c = generate_buffered(inputs, faults)
    return c, emit(c)[1]


def benches(inputs, faults=()):
    faults = tuple(f for f in faults if f in FAULTS)
    d = hand.design(inputs)
    N = inputs.resolution
    top = generate(inputs, faults)
    _, text = emit(top)
    nets = {"dac.spice": text}
    src = _bit_lines(N)
    common = dict(TOP=top.name, REFP=round(d.refp, 6), REFN=round(d.refn, 6),
                  BITSRC=src, BITNETS=" ".join(f"d{i}" for i in range(N)),
                  NCODES=2 ** N, CODEHI=2 ** N - 0.5, VOCM=hand.VOCM, CMTOL=50, METRICS=_metrics(), NBITS=N,
                  CLOAD=f"{inputs.load_pf:g}p")
    conds = inputs.conditions()
    out = []
    sweep = ["inl_lsb", "dnl_lsb", "inl_bestfit_lsb", "monotonic", "fs_vpp", "cm_dev_mv"]

    def bench(name, measures):
        p = dict(common)
        return Bench("dac", name, BENCH_DIR / f"{name}.spice", nets, measures, p)

    out.append((bench("codesweep", sweep), conds))
    out.append((bench("codesweep_mc", ["inl_lsb", "dnl_lsb", "inl_bestfit_lsb"]),
                [conditions.mc_set(inputs.seeds)]))
    # step: full scale 0 -> 2^N-1 and major carry 2^(N-1)-1 -> 2^(N-1)
    T0, T1 = "20n", "20.1n"
    fs_lines, mc_lines = [], []
    for i in range(N):
        rise = f"pwl(0 0 {T0} 0 {T1} {{vddp}})"
        fall = f"pwl(0 {{vddp}} {T0} {{vddp}} {T1} 0)"
        fs_lines.append(f"vd{i} d{i} 0 {rise}")
        mc_lines.append(f"vc{i} c{i} 0 {rise if i == N - 1 else fall}")
    buf = _buffered_netlist(inputs, faults)
    # each op-amp copy gets its own 20 uA ibias source (one shared source ran each buffer at
    # 10 uA: full-scale settling 136 ns at tt against 130.5 ns with a source each, measured)
    bufp = dict(TOP=buf[0].name, DUTKIND="buffered", BUFFERED=1, BUFPORTS="vcm ibias",
                BUFPORTS_MC="vcm ibias_mc",
                BUFSRC=f"vvcm vcm 0 {hand.VOCM:g}\nibias vdd ibias {IBIAS_A:g}\n"
                       f"ibias_mc vdd ibias_mc {IBIAS_A:g}\n")
    # the op-amp in this loop needs gmin stepping from a cold start (which the runner
    # counts as an error); a transient operating point (no op iterations, no gmin or
    # source stepping) finds it, and the deck checks the output common mode after it.
    bufp["OPTRAN"] = "optran 0 0 0 100n 10u 0"
    bnets = {"dac_buf.spice": buf[1]}
    st = bench("step", ["settle_fs_ns", "settle_carry_ns", "glitch_carry_pvs", "buffered",
                        "out_cm_err_mv"])
    st.params.update(bufp)
    st.netlists = bnets
    st.params.update(BITSRC_FS="\n".join(fs_lines), BITSRC_MC="\n".join(mc_lines),
                     T0=T0, TSTOP="400n", BITNETS_MC=" ".join(f"c{i}" for i in range(N)), LSB=2 * d.vref / 2 ** N)
    out.append((st, conds))
    nz = bench("noise", ["noise_uvrms", "buffered", "out_cm_err_mv"])
    nz.params.update(bufp)
    nz.netlists = bnets
    mid = 2 ** (N - 1)
    nz.params.update(BITSRC_MID="\n".join(
        f"vd{i} d{i} 0 {'{vddp}' if (mid >> i) & 1 else '0'}" + (" ac 1" if i == 0 else "")
        for i in range(N)))
    out.append((nz, conds))
    return out


def plots(build, outdir):
    """Datasheet plots (the shared report calls this): INL/DNL, step, noise."""
    from pathlib import Path
    from .plots import make
    return [(f"DAC: {Path(p).stem.replace('_', ' ')}", Path(p).name)
            for p in make(Path(build) / "sim", Path(outdir))]
