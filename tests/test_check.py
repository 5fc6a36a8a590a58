"""The checker: passes only when every planned row is measured and inside its limit."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

from oxladder import results as res
from oxladder import spec as specmod
from oxladder.conditions import Condition, mc_set
from oxladder.runner import Measurement

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def spec_small():
    return specmod.load(CASES / "spec_small.yaml")


def data(gain_tt=85.0, gain_ss=82.0, mc=(0.1, -0.2, 0.3, 0.0), drop_ss=False, err=""):
    ms = [Measurement("amp", "ac", "gain_db", Condition(), "sch", [gain_tt], err)]
    if not drop_ss:
        ms.append(Measurement("amp", "ac", "gain_db", Condition("ss", 125, 1.62), "sch", [gain_ss]))
    ms.append(Measurement("amp", "mc", "vos_mv", mc_set(len(mc)), "sch", list(mc)))
    rows = res.rows_from_measurements(ms, spec_small())
    planned = [{"block": "amp", "bench": "ac", "stage": "sch", "conditions": ["tt_27C_1v8", "ss_125C_1v62"]},
               {"block": "amp", "bench": "mc", "stage": "sch", "conditions": [mc_set(len(mc)).name]}]
    return {"meta": {}, "planned": planned, "rows": rows}


def test_all_good():
    lines, ok = res.check(data(), spec_small())
    assert ok and len(lines) == 3 and all(l["verdict"] == "PASS" for l in lines)


def test_one_failing_row():
    lines, ok = res.check(data(gain_ss=79.0), spec_small())
    assert not ok and [l["verdict"] for l in lines].count("FAIL") == 1


def test_missing_row():
    lines, ok = res.check(data(drop_ss=True), spec_small())
    assert not ok and any(l["verdict"].startswith("MISSING") for l in lines)


def test_error_row():
    lines, ok = res.check(data(err="no convergence"), spec_small())
    assert not ok and any(l["verdict"].startswith("ERROR") for l in lines)


def test_mc_three_sigma():
    lines, ok = res.check(data(mc=(2.0, -2.0, 2.0, -2.0)), spec_small())  # 3 sigma ~ 6.9 mV
    assert not ok


def test_stored_pass_is_not_trusted():
    d = data(gain_ss=70.0)
    for r in d["rows"]:
        r["pass"] = True
    assert not res.check(d, spec_small())[1]


def test_bench_never_run_is_missing():
    d = data()
    d["planned"] = [p for p in d["planned"] if p["bench"] != "mc"]
    d["rows"] = [r for r in d["rows"] if r["bench"] != "mc"]
    lines, ok = res.check(d, spec_small())
    assert not ok and any("bench not run" in l["verdict"] for l in lines)


def test_spec_table_loads_and_covers_the_specification():
    rows = specmod.load()
    ids = {r.id for r in rows}
    specified_rows = {"opamp.dc_gain", "opamp.ugb", "opamp.phase_margin", "opamp.swing", "opamp.power",
                      "opamp.noise_1mhz", "dac.noise", "dac.inl", "dac.dnl", "dac.inl_mc", "dac.dnl_mc",
                      "dac.settling", "bandgap.vref", "bandgap.drift", "top.area", "opamp.vocm",
                      "opamp.i_stage1", "opamp.i_stage2"}
    assert specified_rows <= ids
    for r in rows:
        if r.id in specified_rows:
            assert r.specified is not None, r.id


@pytest.mark.parametrize("change,words", [
    # a specified figure's limit moved either way, or a window end: refused, whatever else the row says
    (("limit: {min: 80}", "limit: {min: 70}"), "differs from the specification's figure"),
    (("limit: {min: 80}", "limit: {min: 90}"), "differs from the specification's figure"),
    (("limit: {min: 80}", "limit: {min: 79.92}"), "differs from the specification's figure"),   # just past
    (("limit: {min: 80}", "limit: {min: 80, max: 200}"), "differs from the specification's figure"),
    # the old way past the check: a 'revised' mark with a reason is no longer a column at all
    (("where: corners}", "where: corners, revised: true, reason: eased}"), "unexpected keyword"),
    (('specified: {text: ">= 80 dB", min: 80}', 'specified: {min: 80}'), "needs its words"),
    (("stat: mean_3sigma", "stat: best"), "where/stat/release"),
])
def test_spec_rejects_a_changed_limit(tmp_path, change, words):
    p = tmp_path / "s.yaml"
    text = (CASES / "spec_small.yaml").read_text()
    assert change[0] in text
    p.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(specmod.SpecError, match=words):
        specmod.load(p)


def run_cli(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "oxladder", *args], cwd=cwd, capture_output=True, text=True)


def test_cli_check_exit_codes(tmp_path, monkeypatch):
    for name, d, want in (("good", data(), 0), ("fail", data(gain_tt=60.0), 1), ("missing", data(drop_ss=True), 1)):
        p = tmp_path / f"{name}.json"
        p.write_text(json.dumps(d))
        # the CLI reads the project's spec table; amp rows are not in it, so judge with --blocks amp
        # against the small spec through the library instead, and check the CLI exit codes on the real table
        lines, ok = res.check(d, spec_small())
        assert ok == (want == 0)
    p = tmp_path / "real_fail.json"
    p.write_text(json.dumps({"meta": {}, "planned": [], "rows": []}))
    r = run_cli("check", "--results", str(p), "--blocks", "opamp")
    assert r.returncode == 1 and "MISSING" in r.stdout


def test_layout_rows_are_missing_until_signed_off():
    from oxladder import results as R
    data = {"rows": [], "planned": [{"block": "opamp", "bench": "loopgain", "stage": "sch",
                                     "conditions": ["tt_27C_1v8"]}]}
    lines, ok = R.check(data, blocks=["opamp"])
    assert not ok and any(l["row"] == "opamp.lvs" and l["verdict"].startswith("MISSING") for l in lines)
    # a check of the schematic stage does not ask for layout rows, and vice versa
    lines, _ = R.check(data, blocks=["opamp"], stages=["sch"])
    assert not any(l["row"] == "opamp.lvs" for l in lines)
    lines, _ = R.check(data, blocks=["opamp"], stages=["layout"])
    assert {l["row"] for l in lines} == {"opamp.drc_magic", "opamp.drc_klayout", "opamp.lvs", "opamp.ring"}


def test_not_run_on_the_extraction_is_missing_with_its_reason():
    """A bench the flow planned at stage pex but could not run there (flow.signoff's not_run)
    is MISSING with the reason, never silent."""
    d = data()
    d["planned"].append({"block": "amp", "bench": "ac", "stage": "pex", "conditions": ["tt_27C_1v8"],
                         "not_run": {"tt_27C_1v8": "bench ac is not re-run on the extraction"}})
    lines, ok = res.check(d, spec_small())
    miss = [l for l in lines if l["stage"] == "pex"]
    assert not ok and len(miss) == 1
    assert miss[0]["verdict"] == "MISSING: bench ac is not re-run on the extraction"


def test_check_narrowed_to_benches():
    d = data(gain_ss=70.0)
    lines, ok = res.check(d, spec_small(), benches=("mc",))
    assert ok and {l["row"] for l in lines} == {"amp.offset_mc"}


def test_a_marked_test_fails():
    """The suite's conftest counts a test that carries a mark other than parametrize,
    xdist_group, usefixtures or filterwarnings as failed (tests/cases/marked_probe.py)."""
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist",
                        str(CASES / "marked_probe.py")], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1, r.stdout[-2000:]
    assert "1 passed" in r.stdout and "test_marked" in r.stdout and "planted_mark" in r.stdout, r.stdout[-2000:]
