"""The R-2R ladder layout (oxladder/blocks/dac/layout.py) signed off.

Clean layout: zero DRC errors in Magic (drc(full)) and KLayout (sky130A_mr.drc,
feol+beol), LVS match against the generator's flattened netlist (plus the one
layout dummy), the resistor row inside a closed p-tap ring, outp/outn metal all
under the grounded metal3 shield, P and N unit resistors on one centroid, and a
flattened R+C extraction written (the clean ladder: `make test`'s run).  The dac
codesweep bench (tt) on that R+C extraction holds INL and DNL to the spec limits
(routing and reference resistance once cost 2.9 LSB of INL here).  Each planted
layout fault, laid out here, fails its check; leg_2r_open also fails DNL when the
codesweep runs on the layout's device-level extraction.
"""
from __future__ import annotations

from pathlib import Path

import pytest
from conftest import layout_builds
import yaml

from oxladder.blocks import dac
from oxladder.blocks.dac import layout as L
from oxladder.config import Inputs
from oxladder.runner import run_bench
from oxladder.signoff import drc, lvs, pex, rings

RES_GROUP = "66/13"          # res_high_po marker layer: the devices the ring must hold


@pytest.fixture
def built(tmp_path_factory):
    """Fault layouts, each built by the one test that plants it (tests run side by side)."""
    return layout_builds(tmp_path_factory, "dac_layout", L.layout)


def _ring(r):
    return rings.check_ring(r["gds"], r["name"], [c * 0.005 for c in r["ring"]], group=RES_GROUP)


def _shield(r):
    return rings.check_shield(r["gds"], r["name"], ["outp", "outn"], shield_net="vss")


def test_common_centroid():
    slots = L.centroid_slots(25)
    p = [o for o, s in slots.items() if s == "P"]
    n = [o for o, s in slots.items() if s == "N"]
    assert len(p) == len(n) == 25 and sum(p) == 0 and sum(n) == 0
    assert 0 not in slots


def test_clean_ladder_signs_off(ci):
    """The clean ladder is `make test`'s run (flow.signoff): its layout rows, its placement and
    the R+C extraction its code sweep re-ran on."""
    got = {x["measure"]: x for x in ci.rows(block="dac", stage="layout")}
    for name in ("drc_magic_errors", "drc_klayout_errors", "lvs_errors"):
        assert not got[name]["error"] and got[name]["value"] == 0, got[name]
    assert got["ring_closed"]["value"] == 1 and got["ring_gates"]["value"] == 55, got["ring_gates"]
    assert got["shield_ok"]["value"] == 1
    r = ci.view("dac").layout
    # chain order: every unit of a ladder within reach of its nodes
    assert [u[0] for u in L.chain("p", 8)][:4] == ["rpt1", "rpt0", "rpleg0b", "rpleg0a"]
    # the placed row: P and N units share one centroid (x of the placed cells)
    xs = {n: (p.bbox[0] + p.bbox[2]) / 2 for n, p in r["plan"].devices.items()}
    px = [xs[n] for n in r["res_row"] if n.startswith("rp") and "dum" not in n]
    nx = [xs[n] for n in r["res_row"] if n.startswith("rn") and "dum" not in n]
    assert len(px) == len(nx) == 25
    assert abs(sum(px) / 25 - sum(nx) / 25) < 1          # internal units (5 nm)
    x = Path(r["dir"]) / f"{r['name']}_pex.spice"
    text = x.read_text()
    import re
    assert len(re.findall(r"^R\S*\s", text, re.M)) > 100 and len(re.findall(r"^C\S*\s", text, re.M)) > 100
    assert f".subckt {r['name']} {' '.join(r['ports'])}" in text


def test_spacing_cut_fails_drc(built):
    r = built("spacing_cut")
    m = drc.magic_drc(r["dir"], r["name"])
    k = drc.klayout_drc(r["gds"], r["name"])
    assert not m.passed and any("met2.2" in x for x in m.rules), m.summary()
    assert not k.passed and "m2.2" in k.rules, k.summary()


def test_no_shield_fails_shield_check(built):
    r = built("no_shield")
    s = _shield(r)
    assert not s.passed, s.summary()
    assert _ring(r).passed


def test_ring_gap_fails_ring_check(built):
    r = built("ring_gap")
    assert not _ring(r).passed


def test_leg_2r_open_fails_lvs_and_dnl(built, ci, tmp_path):
    bad = built("leg_2r_open")
    v = lvs.lvs_cell(bad["dir"], bad["name"], bad["circuit"])
    assert not v.passed and any("final result" in x for x in v.reasons), v.summary()
    # re-simulated (dac codesweep bench, tt): the clean layout's R+C extraction holds INL and
    # DNL (`make test`'s run, stage pex); the opened leg's device-level extraction fails DNL
    spec = yaml.safe_load((Path(dac.__file__).parents[2] / "spec" / "spec.yaml").read_text())
    rows = spec["rows"]
    lim = {k: next(x for x in rows if x.get("id") == f"dac.{k}")["limit"]["abs_max"] for k in ("inl", "dnl")}
    clean = {x["measure"]: x for x in ci.rows(block="dac", bench="codesweep", stage="pex", corner="tt_27C_1v8")
             if x["spec_id"] in ("dac.inl", "dac.dnl")}
    assert set(clean) == {"inl_lsb", "dnl_lsb"} and not any(x["error"] for x in clean.values()), clean
    inl, dnl = clean["inl_lsb"]["value"], clean["dnl_lsb"]["value"]
    assert abs(inl) <= lim["inl"], f"clean R+C extracted ladder INL {inl} LSB > {lim['inl']}"
    assert abs(dnl) <= lim["dnl"], f"clean R+C extracted ladder DNL {dnl} LSB > {lim['dnl']}"
    b, conds = pex.pex_jobs(dac.benches(Inputs().validate()), {"dac.spice": L.extracted_netlist(bad)},
                            only=("codesweep",))[0]
    tt = [c for c in conds if c.name.startswith("tt")][0]
    got = {m.name: m for m in run_bench(b, tt, tmp_path)}
    assert not any(m.error for m in got.values()), [m.error for m in got.values()]
    opened = got["dnl_lsb"].value
    assert abs(opened) > lim["dnl"], f"opened 2R leg: DNL {opened} LSB within {lim['dnl']}"
