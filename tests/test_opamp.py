"""Op-amp: short-form benches (tt + two extremes + 8-seed MC, run once by `make test` before
pytest) against every opamp spec row, and the two planted faults caught by the rows they must
fail (each runs only the benches its fault touches, at typical).

Every row must pass (the single-ended PSRR rows, once a known failure, pass since the tail
and the CMFB tail were matched and the vbpc sink made a composite: see hand.py).
"""
from __future__ import annotations

from pathlib import Path

import pytest

from oxladder import results, spec, unmet
from oxladder.config import Inputs
from oxladder.runner import run_all


def test_short_form_rows(ci):
    """The short form (tt + 2 extremes + 8-seed MC) of `make test`'s run, every opamp row judged."""
    lines = ci.lines(["opamp"], ["sch"])
    # the layout rows (bench "layout") belong to the sign-off stage (tests/test_flow_signoff.py,
    # tests/test_signoff_opamp.py); a check of stage sch does not ask for them
    ids = {r.id for r in spec.load() if r.block == "opamp" and r.bench != "layout"}
    assert ids <= {l["row"] for l in lines}, "opamp rows without a result"
    assert {l["corner"] for l in lines} >= {"tt_27C_1v8", "ss_125C_1v62", "ff_m40C_1v98", "mc_tt_27C_1v8"}
    bad = unmet.unlisted(lines)
    print("\n" + results.format_table(lines))
    assert not bad, "\n" + results.format_table(bad)


def _run_fault(tmp_path, fault, bench_names):
    from oxladder.blocks import opamp
    inputs = Inputs(form="short").validate()
    jobs = []
    for b, conds in opamp.benches(inputs, faults=(fault,)):
        if b.name in bench_names:
            jobs += [(b, c) for c in conds if c.name == "tt_27C_1v8"]
    ms = run_all(jobs, tmp_path)
    return {(r["spec_id"]): r for r in results.rows_from_measurements(ms) if r["spec_id"]}


def test_fault_miller_r_short(tmp_path):
    rows = _run_fault(tmp_path, "miller_r_short", {"loopgain"})
    pm = rows["opamp.phase_margin"]
    assert not pm["error"], pm["error"]
    assert pm["pass"] is False and pm["value"] < 60, pm


def test_fault_input_w_double(tmp_path):
    rows = _run_fault(tmp_path, "input_w_double", {"offset", "cmrr"})
    for rid in ("opamp.offset", "opamp.cmrr_dc"):
        r = rows[rid]
        assert not r["error"], r["error"]
        assert r["pass"] is False, (rid, r["value"])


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


def test_stage_currents_and_output_common_mode_cross_checked(ci, tmp_path):
    """The rows the specification's stage currents and output common mode gave (opamp.i_stage1,
    opamp.i_stage2, opamp.vocm), each against a second reading at tt: the tail against the sum
    of the two input devices' drain currents (1 %), the stage-2 side judged against both sides'
    currents read apart, and the absolute common mode against the dc bench's error from its
    reference (0.1 mV)."""
    import dataclasses
    from oxladder.blocks import opamp
    from oxladder.runner import Bench
    rows = {(r["spec_id"], r["corner"]): r["value"] for r in ci.rows(block="opamp", stage="sch") if r["spec_id"]}
    op = next(b for b, _ in opamp.benches(Inputs(form="short").validate()) if b.name == "op")
    deck = tmp_path / "op_m1.spice"
    extra = ("let im1 = (abs(@m.xdut.xm1a.msky130_fd_pr__nfet_01v8[id]) + "
             "abs(@m.xdut.xm1b.msky130_fd_pr__nfet_01v8[id])) * 1e6\necho RESULT i_m1_sum_ua $&im1\n")
    deck.write_text(op.deck.read_text().replace(".endc", extra + ".endc"))
    b = dataclasses.replace(op, deck=deck, measures=op.measures + ["i_m1_sum_ua"], variant="m1sum")
    from oxladder.conditions import typical
    got = {m.name: m.values[0] for m in run_all([(b, typical())], tmp_path)}
    tt = "tt_27C_1v8"
    assert abs(got["i_m1_sum_ua"] / rows[("opamp.i_stage1", tt)] - 1) < 0.01, (got, rows[("opamp.i_stage1", tt)])
    assert 100 < got["i_m1_sum_ua"] < 140          # the tail, not one device or the twice of it
    sides = (got["i_stage2a_ua"], got["i_stage2b_ua"])
    furthest = max(sides, key=lambda v: abs(v - 240))
    assert rows[("opamp.i_stage2", tt)] == pytest.approx(furthest, rel=1e-6)
    for c in ("tt_27C_1v8", "ss_125C_1v62", "ff_m40C_1v98"):
        err = [r["value"] for r in ci.rows(block="opamp", stage="sch")
               if r["measure"] == "vocm_err_mv" and r["corner"] == c and r["bench"] == "dc"][0]
        assert abs(rows[("opamp.vocm", c)] - (0.9 + err / 1000)) < 1e-4, c
