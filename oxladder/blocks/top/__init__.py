"""Top-level bench: reference (bandgap), bias, reference drivers, ladder and output buffer together.

benches(inputs, faults) -> [(Bench, [Condition, ...]), ...] (blocks/README.md)

Every block comes from its own generator (generator.py); the benches hold only the supply,
the code inputs and the 2 pF loads.  Decks:
- codesweep   (this block): every code, a slow staircase (1 us a code, static_drift_lsb shows
              the samples are settled), the DAC's metrics.inc for endpoint/best-fit INL and
              DNL, monotonicity and output CM.
- step        the DAC block's step.spice, on a bench wrapper of the top cell with the DAC
              deck's port order (its refp/refn ports are left unconnected inside the wrapper,
              so the deck's reference sources drive nothing; BUFPORTS is empty).
- noise, noise_fs  (this block) .noise at mid code (0x80) and at full scale (0xFF): the
              reference's noise reaches the output only away from mid scale; the deck prints
              the state it was taken on (vbg, refp, refn, output).
"""
from __future__ import annotations

from pathlib import Path

from oxladder.netlist import emit
from oxladder.runner import Bench

from . import hand
from .generator import generate, known_faults

BENCH_DIR = Path(__file__).with_name("benches")
BLOCK = "top"
# Operating point: a cold op of the whole chain fails gmin and source stepping and lands in the
# bandgap's dead state (tried with .nodeset guesses on the bandgap, bias and reference nodes:
# still dead), so the decks go straight to a transient operating point: supplies ramped over
# 100 us, 600 us in all, long enough for the bandgap's start-up (~300 us at tt) and the reference
# filter; ngspice then refines it with Newton.  The decks check vbg and the output common mode.
# No rshunt: the chain converges without it (the old 1e12 ohm shunts are gone).
OPTRAN = "optran 1 0 0 1u 600u 100u"
# The noise analysis re-solves its own operating point.  With the supply ramp that second
# transient op ended in a code-independent state (noise at codes 0x80 and 0xFF equal to six
# digits, tt and ff, 2026-12-16); without the ramp but with noopiter it failed at ff_m40C_1v98
# (timestep too small).  So the noise decks let ngspice try Newton, gmin and source stepping
# first and fall back to an unramped transient op, and print the state after the analysis.
OPTRAN_NOISE = "optran 0 0 0 1u 600u 0"
BENCH_OPTIONS = ""
CODESWEEP_T = 1e-6      # code interval of the static code sweep (see benches())
# the bandgap's working state in the code sweep: outside it the deck prints an ERROR, not a figure
VBG_MIN, VBG_MAX = 1.0, 1.4


def _wrapper(top, N):
    bits = " ".join(f"d{i}" for i in range(N))
    name = f"{top.name}_bench"
    return name, (f"* bench wrapper: the DAC decks' port order; refp_nc/refn_nc are NOT connected\n"
                  f".subckt {name} vdd vss refp_nc refn_nc {bits} outp outn\n"
                  f"xtop vdd vss {bits} outp outn {top.name}\n"
                  f".ends {name}\n" + BENCH_OPTIONS)


def benches(inputs, faults=()):
    from oxladder.blocks.dac import _metrics, hand as dh
    from oxladder.blocks.dac import BENCH_DIR as DAC_BENCH
    faults = tuple(f for f in faults if f in known_faults())
    N = inputs.resolution
    top = generate(inputs, faults)
    text = emit(top)[1]
    wname, wtext = _wrapper(top, N)
    nets = {"top.spice": text + wtext}
    d = hand.design(inputs)
    conds = inputs.conditions()
    bitnets = " ".join(f"d{i}" for i in range(N))
    common = dict(TOP=top.name, BITNETS=bitnets, NCODES=2 ** N, VOCM=hand.VOCM, CMTOL=50,
                  CLOAD=f"{inputs.load_pf:g}p", OPTRAN=OPTRAN)
    out = []

    # ---- code sweep: slow staircase, code k on [k T, (k+1) T), T several settling times ------
    # T = 1 us: 5x the 200 ns settling limit; static_drift_lsb checks the samples are settled.
    # The step may grow to 20 ns where nothing moves (the flat part of each code), so the run
    # costs about what the old 400 ns staircase at 5 ns did.
    T = CODESWEEP_T
    src = []
    for i in range(N):
        h = T * 2 ** i
        src.append(f"vd{i} d{i} 0 pulse(0 {{vddp}} {h:g} 1n 1n {h - 1e-9:g} {2 * h:g})")
    p = dict(common, METRICS=_metrics(), VBG_MIN=VBG_MIN, VBG_MAX=VBG_MAX, TCODE=f"{T:g}", TSAMPLE="20n", TSTEP="10n", TSTEPMAX="20n",
             TSTOP=f"{T * 2 ** N:g}", OPTRAN=OPTRAN)
    p["BITSRC"] = "\n".join(src)
    sweep = ["inl_lsb", "dnl_lsb", "inl_bestfit_lsb", "dnl_bestfit_lsb", "monotonic", "static_drift_lsb",
             "fs_vpp", "cm_dev_mv", "out_cm_v", "refp_v", "refn_v", "refp_var_mv", "refn_var_mv", "vbg_v",
             "vbg_min_v", "vbg_max_v", "vref_ok"]
    out.append((Bench(BLOCK, "codesweep", BENCH_DIR / "codesweep.spice", nets, sweep, p), conds))

    # ---- step: the DAC deck, full scale and major carry ------------------------------------
    T0, T1 = "20n", "20.1n"
    fs_lines, mc_lines = [], []
    for i in range(N):
        rise = f"pwl(0 0 {T0} 0 {T1} {{vddp}})"
        fall = f"pwl(0 {{vddp}} {T0} {{vddp}} {T1} 0)"
        fs_lines.append(f"vd{i} d{i} 0 {rise}")
        mc_lines.append(f"vc{i} c{i} 0 {rise if i == N - 1 else fall}")
    bp = dict(common, TOP=wname, DUTKIND="top (whole chain)", BUFFERED=1, BUFPORTS="", BUFPORTS_MC="",
              BUFSRC="* no port sources: reference, vcm and bias come from the chain",
              REFP=round(d.refp, 6), REFN=round(d.refn, 6),
              BITSRC_FS="\n".join(fs_lines), BITSRC_MC="\n".join(mc_lines), T0=T0, TSTOP="400n",
              BITNETS_MC=" ".join(f"c{i}" for i in range(N)),
              LSB=2 * dh.design(inputs).vref / 2 ** N)
    out.append((Bench(BLOCK, "step", DAC_BENCH / "step.spice", nets,
                      ["settle_fs_ns", "settle_carry_ns", "glitch_carry_pvs", "out_cm_err_mv",
                       "fs_final_v"], bp), conds))

    # ---- noise: at mid code and at full scale (the reference's noise reaches the output only
    # away from mid scale); this block's noise.spice on the top cell -------------------------
    for name, code in (("noise", 2 ** (N - 1)), ("noise_fs", 2 ** N - 1)):
        q = dict(common, OPTRAN=OPTRAN_NOISE, CODE=f"0x{code:02X}")
        q["BITSRC_MID"] = "\n".join(
            f"vd{i} d{i} 0 {'{vddp}' if (code >> i) & 1 else '0'}" + (" ac 1" if i == 0 else "")
            for i in range(N))
        out.append((Bench(BLOCK, name, BENCH_DIR / "noise.spice", nets,
                          ["noise_uvrms", "out_cm_err_mv", "vbg_v", "refp_v", "refn_v", "vod_v"],
                          q), conds))
    return out
