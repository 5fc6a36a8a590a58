"""Op-amp block: generator, hand analysis, benches (see oxladder/blocks/README.md)."""
from __future__ import annotations

from pathlib import Path

from oxladder.conditions import mc_set
from oxladder.netlist import emit
from oxladder.runner import Bench

from . import hand
from .generator import FAULTS, generate, subckt_name  # noqa: F401

BENCH_DIR = Path(__file__).with_name("benches")
BLOCK = "opamp"

# bench -> the RESULT names the deck must print (spec rows match on these)
MEASURES = {
    "loopgain": ["dc_gain_db", "ugb_mhz", "pm_deg", "gm_db", "ol_gain_db", "ol_ugb_mhz", "ol_pm_deg"],
    "dc": ["power_mw", "vocm_err_mv", "vocm_v"],
    "op": ["op_match", "devices_saturated", "v1_cm_v", "i_stage1_ua", "i_stage2_ua", "i_stage2a_ua",
           "i_stage2b_ua"],
    "swing": ["swing_vpp", "swing_pos_v", "swing_neg_v", "swing_a0_db"],
    "noise": ["noise_1mhz_nv", "noise_10khz_nv", "noise_100khz_nv", "noise_10mhz_nv"],
    "cmloop": ["cm_pm_deg", "cm_ugb_mhz", "cm_gain_db", "cm_gm_db"],
    "cmrr": ["cmrr_dc_db", "cmrr_1mhz_db"],
    "psrr": ["psrr_vdd_dc_db", "psrr_vss_dc_db", "psrr_vdd_1mhz_db", "psrr_vss_1mhz_db"],
    "slew": ["slew_min_vus", "slew_se_min_vus"],
    "offset": ["vos_mv"],
    "mc": ["vos_mv", "cmrr_dc_db", "vocm_err_mv"],
}

SAT_MARGIN = 0.05    # |VDS| >= Vdsat + 50 mV


def opcheck_lines(D) -> str:
    """ngspice control lines that hold every device of the op-amp against the hand table."""
    out = []
    for name, gen_names in _instances(D).items():
        d = D.devs[name]
        model = "sky130_fd_pr__nfet_01v8" if d.kind == "nfet" else "sky130_fd_pr__pfet_01v8"
        for inst in gen_names:
            v = f"@m.xdut.x{inst}.m{model}"
            lo, hi = d.i_d * (1 - d.id_margin), d.i_d * (1 + d.id_margin)
            out.append(f"let idv = abs({v}[id])")
            out.append("let ok = 1")
            out.append(f"if idv < {lo:.4g}\n  let ok = 0\nend")
            out.append(f"if idv > {hi:.4g}\n  let ok = 0\nend")
            out.append("let opm = opm * ok")
            out.append(f"if ok = 0\n  echo OPCHECK {inst} id $&idv outside {lo:.4g}..{hi:.4g}\nend")
            if d.sat_check:
                out.append(f"let vd = abs({v}[vds])")
                out.append(f"let vs = abs({v}[vdsat])")
                out.append("let ok = 1")
                out.append(f"if vd < vs + {SAT_MARGIN}\n  let ok = 0\nend")
                out.append("let sat = sat * ok")
                out.append(f"if ok = 0\n  echo OPCHECK {inst} not saturated vds $&vd vdsat $&vs\nend")
    return "\n".join(out)


def _instances(D) -> dict:
    """hand-table device -> generator instance names (both halves)."""
    m = {k: [k] for k in D.devs}
    for k in ("m1", "m2", "m3", "m4", "m5", "m6"):
        m[k] = [k + "a", k + "b"]
    m["mc1"] = ["mc1", "mc2"]
    m["mc3"] = ["mc3", "mc4"]
    m["msn"] = ["msna", "msnb"]
    return m


def benches(inputs, faults=()):
    faults = tuple(faults)
    D = hand.design(inputs)
    text = emit(generate(inputs, faults))[1]
    probe_faults = tuple(sorted(set(faults) | {"cm_probe"}))
    probe_text = emit(generate(inputs, probe_faults))[1]
    common = {
        "VCM": hand.VCM,
        "IB": f"{hand.IBIAS:g}",
        "CL": f"{inputs.load_pf:g}p",
        "SUBCKT": subckt_name(faults),
        "RF": "20k",
        "VSTEP": 0.8,
        # swing (docs/limits.md definition 2; benches/swing.spice says how): the open-loop gain
        # may fall ADROP_DB below its value at zero output; Vod levels every SWSTEP V, walked
        # again every SWFINE V where the limit is crossed, out to SWMAX V on each side
        "ADROP_DB": 6,
        "SWSTEP": 0.1,
        "SWFINE": 0.02,
        "SWMAX": 1.8,
    }
    out = []
    for name, meas in MEASURES.items():
        params = dict(common)
        nets = {"opamp.spice": text}
        if name == "op":
            params["OPCHECK"] = opcheck_lines(D)
            # the stage-2 side judged is the one furthest from the design's per-side current
            params["I2NOM"] = f"{D.devs['m5'].i_d * 1e6:g}"
        if name == "cmloop":
            nets = {"opamp.spice": probe_text}
            params["SUBCKT"] = subckt_name(probe_faults)
        b = Bench(BLOCK, name, BENCH_DIR / f"{name}.spice", nets, list(meas), params)
        conds = [mc_set(inputs.seeds)] if name == "mc" else inputs.conditions()
        out.append((b, conds))
    return out


def plots(build, outdir):
    """Datasheet plots (the shared report calls this): Bode, noise, MC histograms."""
    import json
    from pathlib import Path
    from .datasheet import _plots
    res = Path(build) / "results.json"
    rows = [r for r in json.loads(res.read_text())["rows"] if r["block"] == BLOCK] if res.exists() else []
    return [(f"op-amp: {Path(p).stem.replace('_', ' ')}", Path(p).name)
            for p in _plots(Path(build) / "sim", Path(outdir), rows)]
