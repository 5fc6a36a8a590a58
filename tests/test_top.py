"""Top-level chain: bandgap, bias, reference drivers, ladder and output buffer together.

In `make test` the chain runs at typical and the short form's two extremes (tt_27C_1v8,
ss_125C_1v62, ff_m40C_1v98: tests/cases/ci_short.yaml, run once before pytest); `make` runs it at
every corner. The code sweep, the step and the noise run on
the whole chain through oxladder.flow.simulate; every top row is judged against the
spec table (the verdicts are asserted in test_top_rows_pass), a planted DAC fault
(leg_2r_open, passed through the top generator) must fail DNL on the whole chain, and a chain
left in its zero state (bandgap start-up leg removed) must make the code sweep an ERROR.
"""
from __future__ import annotations

import pytest

from oxladder import flow, results as res, unmet
from oxladder.config import Inputs
from oxladder.netlist import emit, parse_devices
from oxladder.runner import run_all
from oxladder.blocks.top import generator, hand

SIM_BENCHES = {"codesweep", "step", "noise", "noise_fs"}


def test_generator_has_every_block_and_no_ideal_element():
    inp = Inputs().validate()
    c = generator.generate(inp)
    assert c.ports == ["vdd", "vss"] + [f"d{i}" for i in range(8)] + ["outp", "outn"]
    subs = {i.circuit.name for i in c.instances}
    assert {"oxl_bandgap", "oxl_bias", "dac8_buf"} <= subs
    # the reference drivers: PMOS pass to refp, NMOS pass from refn, their Miller caps and the
    # bandgap filter cap; no decoupling cap on the rails (hand.C_DEC_PF = 0, measured unneeded)
    devs_top = {d.name: d for d in c.devices}
    assert {"mpp", "mnp", "ccp", "ccn", "cflt"} <= set(devs_top)
    assert ("cdp" in devs_top) == ("cdn" in devs_top) == (hand.C_DEC_PF > 0)
    assert ("d", "refp") in devs_top["mpp"].pins and ("d", "refn") in devs_top["mnp"].pins
    text = emit(c, "spice")[1]
    for line in text.splitlines():
        s = line.strip().lower()
        if not s or s.startswith(("*", ".subckt", ".ends")):
            continue
        assert s[0] == "x", f"non-instance element in the top netlist: {line}"
    # every device is a kit device
    devs = parse_devices(text)
    names = {sub.name for sub in c.hierarchy()}
    assert all(v[0].startswith("sky130_fd_pr__") or v[0] in names for v in devs.values())


def test_reference_ratio_follows_swing():
    for swing in (1.0, 2.0, 2.4):
        d = hand.design(Inputs(swing_vpp=swing).validate())
        assert abs(d.swing_real / swing - 1) < 0.05
        assert abs(d.vcm - 0.9) < 0.05
        assert d.refn > 0.1 and d.refp < 1.7
    assert "reference drivers" in hand.report()


def test_faults_pass_through():
    inp = Inputs().validate()
    base = emit(generator.generate(inp), "spice")[1]
    leg = emit(generator.generate(inp, ("leg_2r_open",)), "spice")[1]
    assert "p_open_leg" in leg and "p_open_leg" not in base
    with pytest.raises(ValueError):
        generator.generate(inp, ("no_such_fault",))


# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def nominal(ci):
    """`make test`'s run (the chain at the short form's three conditions), the top's schematic rows."""
    return {"planned": [p for p in ci.data["planned"] if p["block"] == "top" and p["stage"] == "sch"],
            "rows": ci.rows(block="top", stage="sch")}


def _lines(data):
    lines, _ = res.check(data, blocks=["top"], stages=["sch"])
    return lines


def test_top_benches_ran(nominal):
    """Every bench ran at the plan's three conditions and produced a value (no error).  The
    chain's Monte Carlo rows have no bench yet: MISSING, and on the unmet list's not-built part."""
    planned = {p["bench"] for p in nominal["planned"]}
    assert SIM_BENCHES <= planned
    lines = _lines(nominal)
    mc_rows = {"top.inl_mc", "top.dnl_mc"}
    assert all(l["verdict"] == "MISSING: bench not run" for l in lines if l["row"] in mc_rows)
    lines = [l for l in lines if l["row"] not in mc_rows]
    ids = {l["row"] for l in lines}
    assert {"top.inl", "top.dnl", "top.monotonic", "top.settling", "top.settling_carry",
            "top.noise", "top.noise_fs"} <= ids
    corners = {l["corner"] for l in lines}
    assert corners == {"tt_27C_1v8", "ss_125C_1v62", "ff_m40C_1v98"}
    errs = [l for l in lines if str(l["verdict"]).startswith("ERROR")]
    assert not errs, res.format_table(errs)
    # the chain is in its right state (bandgap near 1.2 V) in the code sweep and in both noise decks
    vbg = [r["value"] for r in nominal["rows"] if r["measure"] == "vbg_v"]
    assert len(vbg) == 9 and all(1.1 < v < 1.3 for v in vbg)     # codesweep, noise, noise_fs x 3
    # the code sweep samples settled (DC) values: the output moved < 0.05 LSB over the last half
    # of every code's interval
    drift = [r["value"] for r in nominal["rows"] if r["measure"] == "static_drift_lsb"]
    assert len(drift) == 3 and max(drift) < 0.05
    # the code sweep's own state check: the bandgap in 1.0-1.4 V at every sampled code
    ok = [r["value"] for r in nominal["rows"] if r["measure"] == "vref_ok"]
    assert ok == [1.0] * 3
    # the noise decks really set their code: mid scale and full scale differ (the old decks'
    # second operating point was code-independent and gave both the same to six digits)
    for c in ("tt_27C_1v8", "ss_125C_1v62", "ff_m40C_1v98"):
        nz = {r["bench"]: r["value"] for r in nominal["rows"] if r["measure"] == "noise_uvrms" and r["corner"] == c}
        assert abs(nz["noise_fs"] / nz["noise"] - 1) > 0.01, (c, nz)


def test_top_rows_pass(nominal):
    bad = unmet.unlisted(_lines(nominal))
    assert not bad, res.format_table(bad)


def test_fault_leg_2r_open_fails_dnl(tmp_path):
    inp = Inputs(form="short").validate()
    jobs = [(b, c) for b, c in flow.collect(inp, ["top"], ("leg_2r_open",))
            if b.name == "codesweep" and c.name == "tt_27C_1v8"]
    assert len(jobs) == 1
    ms = run_all(jobs, tmp_path, 1)
    rows = [r for r in res.rows_from_measurements(ms) if r["spec_id"] == "top.dnl"]
    assert len(rows) == 1 and not rows[0]["error"]
    assert not rows[0]["pass"] and rows[0]["value"] > 1.0


def test_codesweep_dead_chain_is_an_error(tmp_path):
    """A chain out of its working state must give an ERROR, never an INL/DNL figure: with the
    bandgap's start-up leg removed the chain stays in its zero state (vbg ~0 V; the sweep's numbers
    were INL 155 LSB, DNL 144 LSB, 2026-12-16), and the deck's per-code bandgap check must fire."""
    inp = Inputs(form="short").validate()
    jobs = [(b, c) for b, c in flow.collect(inp, ["top"], ("startup_removed",))
            if b.name == "codesweep" and c.name == "tt_27C_1v8"]
    assert len(jobs) == 1
    ms = run_all(jobs, tmp_path, 1)
    rows = [r for r in res.rows_from_measurements(ms) if r["spec_id"] in ("top.inl", "top.dnl")]
    assert len(rows) == 2
    assert all(r["error"] and "bandgap outside" in r["error"] for r in rows), rows
