"""The flow's sign-off stage on the central block (the op-amp laid out whole), short form:
layout rows (DRC in both tools, LVS, guard ring, area) and every extracted bench re-run
at typical and the two extreme corners, all in results.json and judged by the checker.
The clean sign-off is `make test`'s run (build/ci); the CMFB-floating layout fault, laid out
here, fails LVS and, re-simulated in the dc bench only, the output common mode."""
from __future__ import annotations

import shutil

import pytest

from oxladder import flow, results, spec
from oxladder.blocks.opamp import signoff as opamp_signoff
from oxladder.config import Inputs
from oxladder.conditions import short_form

pytestmark = pytest.mark.skipif(any(shutil.which(t) is None for t in ("magic", "klayout", "netgen", "ngspice")),
                                reason="layout tools missing")
SHORT = [c.name for c in short_form()]


def _signoff(root, faults=(), pex_benches=None):
    inp = Inputs(form="short", mc_seeds=8).validate()
    path = root / "results.json"
    flow.signoff(inp, root, ["opamp"], path, faults, pex_benches=pex_benches)
    return flow.load_results(path)


@pytest.fixture(scope="module")
def clean(ci):
    """`make test`'s run: the op-amp laid out, checked, extracted and re-simulated."""
    return {"planned": [p for p in ci.data["planned"] if p["block"] == "opamp"],
            "rows": ci.rows(block="opamp")}


def _rows(data, stage, **kw):
    return [r for r in data["rows"] if r["stage"] == stage and all(r[k] == v for k, v in kw.items())]


def test_layout_rows_pass(clean):
    lay = {r["measure"]: r for r in _rows(clean, "layout", block="opamp")}
    assert {"drc_magic_errors", "drc_klayout_errors", "lvs_errors", "ring_closed", "area_mm2"} <= set(lay)
    lines, ok = results.check(clean, blocks=["opamp"], stages=["layout"])
    assert ok, results.format_table(lines)
    assert 0.005 < lay["area_mm2"]["value"] < 0.15


def test_every_extracted_bench_ran_at_short_form(clean):
    for bench in opamp_signoff.PEX_BENCHES:
        rows = _rows(clean, "pex", block="opamp", bench=bench)
        assert sorted({r["corner"] for r in rows}) == sorted(SHORT), bench
        assert not [r for r in rows if r["error"]], [r["error"] for r in rows if r["error"]]


def test_extracted_rows_pass(clean):
    lines, _ = results.check(clean, blocks=["opamp"], stages=["pex"])
    # rows of the benches that are not re-run on the extraction (op, cmloop, mc: see
    # oxladder/blocks/opamp/signoff.py) come back as MISSING without a corner; every other
    # row must be measured at every short-form corner and pass
    bench_of = {r.id: r.bench for r in spec.load()}
    unmeasured = [l for l in lines if l["corner"] == "-"]
    assert all(bench_of[l["row"]] not in opamp_signoff.PEX_BENCHES for l in unmeasured), \
        results.format_table(unmeasured)
    lines = [l for l in lines if l["corner"] != "-"]
    assert lines
    bad = [l for l in lines if l["verdict"] != "PASS"]
    assert not bad, results.format_table(bad)


def test_cmfb_float_fails_lvs_and_common_mode(tmp_path):
    data = _signoff(tmp_path, faults=("cmfb_float",), pex_benches=("dc",))
    lvs_row = _rows(data, "layout", block="opamp", measure="lvs_errors")[0]
    assert lvs_row["pass"] is False
    cm = _rows(data, "pex", block="opamp", measure="vocm_err_mv")
    assert cm and all(r["pass"] is False for r in cm), cm
