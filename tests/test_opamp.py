"""Op-amp: short-form benches (tt + two extremes + 8-seed MC) against every opamp spec row,
and the two planted faults caught by the rows they must fail.

Every row must pass (the single-ended PSRR rows, once a known failure, pass since the tail
and the CMFB tail were matched and the vbpc sink made a composite: see hand.py).
"""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from oxladder import flow, results, spec
from oxladder.config import Inputs
from oxladder.runner import run_all

ngspice = shutil.which("ngspice")
pytestmark = pytest.mark.skipif(not ngspice, reason="ngspice not on PATH")

def test_short_form_rows(tmp_path):
    """One short-form simulation (tt + 2 extremes + 8-seed MC), every opamp row judged.
    A single test so that pytest-xdist never runs the simulation twice."""
    build = tmp_path / "build"
    inputs = Inputs(form="short").validate()
    path = build / "results.json"
    flow.simulate(inputs, build, ["opamp"], path)
    lines, _ = results.check(flow.load_results(path), blocks=["opamp"], stages=["sch"])
    # the layout rows (bench "layout") belong to the sign-off stage (tests/test_flow_signoff.py,
    # tests/test_signoff_opamp.py); a check of stage sch does not ask for them
    ids = {r.id for r in spec.load() if r.block == "opamp" and r.bench != "layout"}
    assert ids <= {l["row"] for l in lines}, "opamp rows without a result"
    bad = [l for l in lines if l["verdict"] != "PASS"]
    print("\n" + results.format_table(lines))
    assert not bad, "\n" + results.format_table(bad)


def _run_fault(tmp_path, fault, bench_names, corners=("tt_27C_1v8",)):
    """rows of the planted fault; with one corner a dict by spec id, else by (spec id, corner)"""
    from oxladder.blocks import opamp
    inputs = Inputs(form="short").validate()
    jobs = []
    for b, conds in opamp.benches(inputs, faults=(fault,)):
        if b.name in bench_names:
            jobs += [(b, c) for c in conds if c.name in corners]
    ms = run_all(jobs, tmp_path)
    rows = [r for r in results.rows_from_measurements(ms) if r["spec_id"]]
    if len(corners) == 1:
        return {r["spec_id"]: r for r in rows}
    return {(r["spec_id"], r["corner"]): r for r in rows}


def test_fault_miller_r_short(tmp_path):
    rows = _run_fault(tmp_path, "miller_r_short", {"loopgain"})
    pm = rows["opamp.phase_margin"]
    assert not pm["error"], pm["error"]
    assert pm["pass"] is False and pm["value"] < 60, pm


SHORT = ("tt_27C_1v8", "ss_125C_1v62", "ff_m40C_1v98")


def test_fault_input_w_double(tmp_path):
    """Caught when each row fails at a short-form corner (rows are judged at every corner).
    Offset fails at all three; CMRR with the doubled device measured 77.9 dB at tt,
    46.6 dB at ss_125C_1v62, 73.1 dB at ff_m40C_1v98 (limit 70; 2026-12-16 sizing)."""
    rows = _run_fault(tmp_path, "input_w_double", {"offset", "cmrr"}, SHORT)
    for rid in ("opamp.offset", "opamp.cmrr_dc"):
        rs = [rows[(rid, c)] for c in SHORT]
        assert not any(r["error"] for r in rs), [r["error"] for r in rs]
        assert any(r["pass"] is False for r in rs), (rid, [r["value"] for r in rs])
    assert all(rows[("opamp.offset", c)]["pass"] is False for c in SHORT)


def test_fault_cm_sense_cap_open(tmp_path):
    """The port-only CMFB stability row (bench cmstep, which also runs on the extraction)
    must catch a CM loop near instability: the sense feed-forward MIMs left out."""
    rows = _run_fault(tmp_path, "cm_sense_cap_open", {"cmstep", "cmloop"})
    r = rows["opamp.cmfb_pm_port"]
    assert not r["error"], r["error"]
    assert r["pass"] is False and r["value"] < 47, r
    assert rows["opamp.cmfb_pm"]["pass"] is False          # the probe agrees it is a real fault


def test_cm_port_pm_reads_the_probe_loop(tmp_path):
    """cmstep's port figure against cmloop's probe PM in the schematic: it reads 12.8-14.2 deg
    lower over the full form (the CMFB pair's tail pole, see spec.yaml cmfb_pm_port); a bench
    that drifted from the probe's loop would leave that band."""
    from oxladder.blocks import opamp
    inputs = Inputs(form="short").validate()
    jobs = [(b, c) for b, conds in opamp.benches(inputs) if b.name in ("cmloop", "cmstep")
            for c in conds if c.name in ("tt_27C_1v8", "ss_125C_1v62")]
    ms = run_all(jobs, tmp_path)
    v = {(m.condition.name, m.name): m.value for m in ms}
    for c in ("tt_27C_1v8", "ss_125C_1v62"):
        d = v[(c, "cm_pm_deg")] - v[(c, "cm_port_pm_deg")]
        assert 12.0 < d < 15.0, (c, v[(c, "cm_pm_deg")], v[(c, "cm_port_pm_deg")])


def test_netlist_has_no_ideal_element():
    from oxladder.blocks.opamp import generate
    from oxladder.netlist import emit
    for backend in ("spice", "hdl21"):
        try:
            _, text = emit(generate(Inputs().validate()), backend)
        except ImportError:
            continue
        for line in text.splitlines():
            t = line.strip().lower()
            if t and t[0] in "rcvielgfhb":
                pytest.fail(f"ideal element in the op-amp netlist ({backend}): {line}")


def test_hand_report_prints_table():
    from oxladder.blocks.opamp import hand
    txt = hand.report()
    assert "input pair" in txt and "Margins" in txt


def test_rz_one_resistor_per_side_and_res_m_rejected():
    """The kit's res_high_po subckt ignores m: Rz drawn as m=2 simulated one resistor (984 ohm)
    while the layout drew two (492 ohm), which cost the extraction 17-25 deg of PM.  Rz is now
    one device per side, and the netlist refuses m != 1 on a res_high_po."""
    from oxladder.blocks.opamp import generate, hand
    from oxladder.netlist import Circuit, NetlistError
    c = generate(Inputs().validate())
    rz = {d.name: d for d in c.devices if d.name.startswith("rz")}
    assert sorted(rz) == ["rza", "rzb"] and all(int(d.params["m"]) == 1 for d in rz.values())
    D = hand.design()
    assert abs(hand.HEAD_1P41 + hand.RES_SHEET * D.rz_l / 1.41 - D.rz) < 2.0
    with pytest.raises(NetlistError):
        Circuit("t", ["a", "b"]).res("r", "a", "b", "b", l=3.0, width="1p41", m=2)


def test_mim_bottom_plates_on_the_outputs():
    """Every MIM's metal3 bottom plate (c1) and its substrate capacitance sits on an output, the
    driven node: on the CM sense node cms the bottom plates were 62 fF of the 107 fF the
    extraction put there, which the port-only CMFB bench reads as lost phase."""
    from oxladder.blocks.opamp import generate
    c = generate(Inputs().validate())
    mims = [d for d in c.devices if d.kind == "mim"]
    assert {d.name for d in mims} >= {"csa", "csb", "cca", "ccb"}
    for d in mims:
        pins = dict(d.pins)
        assert pins["c1"] in ("outp", "outn"), (d.name, pins)
