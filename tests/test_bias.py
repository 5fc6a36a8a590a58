"""Bias distribution: delivered op-amp reference current with the real
bandgap as source, the op-amp run from that current (no ideal source at its
ibias pin), short form + 8-seed Monte Carlo from `make test`'s run, and the 2x mirror fault
(its currents bench, the only one it touches)."""

import pytest

from oxladder import flow, results, unmet
from oxladder.config import Inputs

BLOCK = "bias"
OPAMP_ROWS = {"bias.opamp_dc_gain", "bias.opamp_ugb", "bias.opamp_pm", "bias.opamp_power"}


@pytest.fixture(scope="module")
def clean(ci):
    lines = ci.lines([BLOCK], ["sch"])
    return ci.data, lines, all(l["verdict"] == "PASS" for l in lines)


@pytest.fixture(scope="module")
def mirror_2x(tmp_path_factory):
    """Only the bench the fault touches (currents), at the three short-form conditions."""
    d = tmp_path_factory.mktemp("bias_mirror_2x")
    res = d / "results.json"
    flow.simulate(Inputs(form="short", mc_seeds=8).validate(), d, [BLOCK], res,
                  faults=("bias_mirror_2x",), benches=("currents",))
    data = flow.load_results(res)
    lines, _ = results.check(data, blocks=[BLOCK], stages=["sch"], benches=("currents",))
    return data, lines, all(l["verdict"] == "PASS" for l in lines)


def test_every_row_passes(clean):
    _, lines, ok = clean
    assert lines
    assert {l["row"] for l in lines} >= {"bias.iref_error", "bias.iref_error_mc"} | OPAMP_ROWS
    # every row measured (no ERROR) and passing: the bias-fed op-amp's UGB at ss_125C_1v62
    # (5.5 % less current there, the res_high_po TC of the bandgap current) is covered by the
    # op-amp's Cc margin (opamp hand.py, ugb_target)
    bad = unmet.unlisted(lines)
    assert not bad, results.format_table(bad)


def test_opamp_runs_from_real_bias(clean):
    data, lines, _ = clean
    iop = [r for r in data["rows"] if r["block"] == BLOCK and r["bench"] == "opamp_biased"
           and r["measure"] == "iop_ua"]
    assert iop and all(15 < r["value"] < 25 for r in iop), iop


def test_mirror_2x_fails_current_row(mirror_2x):
    _, lines, ok = mirror_2x
    rows = [l for l in lines if l["row"] == "bias.iref_error"]
    assert len(rows) == 3 and all(l["verdict"] == "FAIL" for l in rows), rows
    assert not ok
