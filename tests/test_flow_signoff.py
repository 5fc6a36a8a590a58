"""The flow's sign-off stage on the central block (the op-amp laid out whole), short form:
layout rows (DRC in both tools, LVS, guard ring, area) and every extracted bench re-run
at typical and the two extreme corners, all in results.json and judged by the checker.
The clean sign-off is `make test`'s run (build/ci); the CMFB-floating layout fault, laid out
here, fails LVS and, re-simulated in the dc bench only, the output common mode."""
from __future__ import annotations

import pytest

from oxladder import flow, results, unmet
from oxladder.blocks.opamp import signoff as opamp_signoff
from oxladder.config import Inputs
from oxladder.conditions import short_form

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


def test_extracted_rows_pass_or_are_listed(clean):
    """Every op-amp row is expected on the extraction at every short-form condition.  The benches
    the extraction cannot run (op, cmloop, mc: blocks/opamp/signoff.py) come back as MISSING with
    their reason; each such row is on the unmet list, and every other row passes or is on the list
    with the figure it failed by."""
    lines, _ = results.check(clean, blocks=["opamp"], stages=["pex"])
    assert {l["corner"] for l in lines} >= set(SHORT)
    entries = unmet.load()
    bad = [l for l in lines if l["verdict"] != "PASS"]
    unlisted = [l for l in bad if not any(e.covers(l["row"], l["stage"], l["corner"]) for e in entries)]
    assert not unlisted, results.format_table(unlisted)
    missing = [l for l in bad if l["verdict"].startswith("MISSING")]
    assert all("not re-run on the extraction" in l["verdict"] or "Monte Carlo" in l["verdict"]
               for l in missing), results.format_table(missing)
    # a bench the extraction runs either passes there or fails with a figure the list records
    # (the swing at ss_125C_1v62: docs/limits.md's definition, restored)
    ran = [l for l in lines if l["verdict"] != "PASS" and not l["verdict"].startswith("MISSING")]
    assert all(l["verdict"] == "FAIL" for l in ran), results.format_table(ran)
    for l in ran:
        e = next(e for e in entries if e.covers(l["row"], l["stage"], l["corner"]))
        assert e.last["value"] is not None, (l["row"], l["corner"])


def test_cmfb_float_fails_lvs_and_common_mode(tmp_path):
    data = _signoff(tmp_path, faults=("cmfb_float",), pex_benches=("dc",))
    lvs_row = _rows(data, "layout", block="opamp", measure="lvs_errors")[0]
    assert lvs_row["pass"] is False
    cm = _rows(data, "pex", block="opamp", measure="vocm_err_mv")
    assert cm and all(r["pass"] is False for r in cm), cm


def test_benches_the_extraction_cannot_run_are_planned_with_their_reason(clean):
    """The flow plans every op-amp bench on the extraction: op and cmloop at each short-form
    condition and mc at its Monte Carlo set come back MISSING with the reason the extraction
    could not run them (without that plan they would be absent, and nothing would show it)."""
    lines, _ = results.check(clean, blocks=["opamp"], stages=["pex"])
    by = {(l["row"], l["corner"]): l["verdict"] for l in lines}
    for row in ("opamp.op_match", "opamp.saturated", "opamp.cmfb_pm"):
        bench = "op" if row != "opamp.cmfb_pm" else "cmloop"
        for c in SHORT:
            assert by.get((row, c)) == f"MISSING: bench {bench} is not re-run on the extraction " \
                                       f"(blocks/opamp/signoff.py)", (row, c, by.get((row, c)))
    mc = [v for (row, c), v in by.items() if row == "opamp.offset_mc"]
    assert mc == ["MISSING: Monte Carlo is not re-run on the extraction"], mc
