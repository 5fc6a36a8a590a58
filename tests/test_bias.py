"""Bias distribution: delivered op-amp reference current with the real
bandgap as source, short form + 8-seed Monte Carlo, and the 2x mirror fault."""
import json

import pytest

from oxladder import flow, results
from oxladder.config import Inputs

BLOCK = "bias"


def _run(tmp_path_factory, faults=()):
    d = tmp_path_factory.mktemp("bias_" + ("_".join(faults) or "clean"))
    res = d / "results.json"
    flow.simulate(Inputs(form="short", mc_seeds=8).validate(), d, [BLOCK], res, faults=faults)
    data = json.loads(res.read_text())
    lines, ok = results.check(data, blocks=[BLOCK])
    return data, lines, ok


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return _run(tmp_path_factory)


@pytest.fixture(scope="module")
def mirror_2x(tmp_path_factory):
    return _run(tmp_path_factory, ("bias_mirror_2x",))


def test_every_row_passes(clean):
    _, lines, ok = clean
    assert lines and ok, results.format_table(lines)
    assert {l["row"] for l in lines} >= {"bias.iref_error", "bias.iref_error_mc"}


def test_mirror_2x_fails_current_row(mirror_2x):
    _, lines, ok = mirror_2x
    rows = [l for l in lines if l["row"] == "bias.iref_error"]
    assert rows and all(l["verdict"] == "FAIL" for l in rows), results.format_table(rows)
    assert not ok
