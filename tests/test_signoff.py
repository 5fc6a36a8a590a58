"""Sign-off layer: Magic layout writer, full DRC (Magic + KLayout), LVS, PEX, ring/shield check.

Worked on the op-amp input pair (oxladder/blocks/opamp/layout_pair.py) at the
hand-analysis sizes.  Every check is shown to fail on its planted layout fault.
"""
import os
import subprocess
import time
from pathlib import Path

import pytest

from oxladder import pdk, runner
from oxladder.conditions import Condition
from oxladder.blocks.opamp import layout_pair as P
from oxladder.signoff import drc, lvs, pex, rings
from oxladder.signoff import magic as M

CASES = Path(__file__).parent / "cases"
PDK_ROOT = pdk.root()


@pytest.fixture(scope="module")
def sizes():
    return P.design_sizes()


@pytest.fixture(scope="module")
def built(tmp_path_factory, sizes):
    """Layouts built on demand, one per fault set, cached for the module."""
    root = tmp_path_factory.mktemp("signoff")
    cache = {}

    def get(*faults):
        key = tuple(sorted(faults))
        if key not in cache:
            d = root / ("_".join(key) or "clean")
            cache[key] = P.layout(d, *sizes, faults=key)
        return cache[key]
    return get


def test_tools_present():
    for t in ("magic", "klayout", "netgen", "ngspice"):
        assert subprocess.run(["which", t], capture_output=True).returncode == 0, f"{t} missing"


def test_gencell_needs_a_parameter():
    with pytest.raises(M.MagicError):
        M.params_tcl({})


def test_clean_drc_both_tools(built):
    r = built()
    m = drc.magic_drc(r["dir"], r["name"])
    k = drc.klayout_drc(r["gds"], r["name"])
    assert m.passed, m.summary()
    assert k.passed, k.summary()
    # the KLayout run really checked FEOL/BEOL (not an empty report): it is the
    # same call that finds the planted spacing error below


def test_spacing_cut_fails_drc_in_both_tools(built):
    r = built("spacing_cut")
    m = drc.magic_drc(r["dir"], r["name"])
    k = drc.klayout_drc(r["gds"], r["name"])
    assert not m.passed and m.errors > 0 and any("met2.2" in k_ for k_ in m.rules), m.summary()
    assert not k.passed and k.errors > 0 and "m2.2" in k.rules, k.summary()
    # a DRC-only fault: connectivity unchanged
    assert lvs.lvs_cell(r["dir"], r["name"], P.circuit(*_sz(r))).passed


def _sz(r):
    return r["sizes"]


def test_clean_lvs(built, sizes):
    r = built()
    res = lvs.lvs_cell(r["dir"], r["name"], P.circuit(*sizes))
    assert res.passed, res.summary()


@pytest.mark.parametrize("fault,expect", [
    ("net_short", "final result"),
    ("net_open", "final result"),
    ("device_missize", "property errors"),
])
def test_layout_faults_fail_lvs(built, sizes, fault, expect):
    r = built(fault)
    res = lvs.lvs_cell(r["dir"], r["name"], P.circuit(*sizes))
    assert not res.passed, f"{fault}: LVS passed"
    assert any(expect in x for x in res.reasons), res.summary()


def test_lvs_missing_file_is_a_fail(tmp_path, built, sizes):
    r = built()
    sch = lvs.schematic_spice(P.circuit(*sizes), tmp_path / "sch.spice")
    res = lvs.netgen_lvs(tmp_path / "nope.spice", r["name"], sch, "oxpair", tmp_path)
    assert not res.passed and any("missing" in x for x in res.reasons)


def test_ring_and_shield_checks(built):
    r = built()
    assert rings.check_ring(r["gds"], r["name"]).passed
    assert rings.check_shield(r["gds"], r["name"], ["inp", "inn"]).passed
    g = built("ring_gap")
    res = rings.check_ring(g["gds"], g["name"])
    assert not res.passed and "not closed" in res.reasons[0]
    s = built("no_shield")
    res = rings.check_shield(s["gds"], s["name"], ["inp", "inn"])
    assert not res.passed, res.summary()
    s = built("shield_partial")
    res = rings.check_shield(s["gds"], s["name"], ["inp", "inn"])
    assert not res.passed and "not under the shield" in " ".join(res.reasons), res.summary()
    assert res.detail["shield_area"] > 0


def test_pex_resimulates(built, sizes, tmp_path):
    """The flattened R+C netlist drops into a schematic bench (stage pex):
    same DC currents within 3 %, and more input capacitance than the schematic."""
    from oxladder.netlist import emit
    r = built()
    px = pex.extract_pex(r["dir"], r["name"], P.PORTS)
    assert px["resistors"] > 10 and px["capacitors"] > 10
    _, sch = emit(P.circuit(*sizes))
    b = runner.Bench("signoff_pair", "op", CASES / "signoff_pair_op.spice", {"pair.spice": sch},
                     ["idn_ua", "idp_ua", "cin_ff"], params={"VG": 0.6})
    bp = pex.as_pex(b, {"pair.spice": px["text"]})
    assert bp.stage == "pex"
    vals = {}
    for bench in (b, bp):
        ms = runner.run_bench(bench, Condition(), tmp_path)
        for m in ms:
            assert not m.error, f"{bench.stage} {m.name}: {m.error}"
        vals[bench.stage] = {m.name: m.values[0] for m in ms}
    s, p = vals["sch"], vals["pex"]
    assert s["idn_ua"] > 1
    assert abs(p["idn_ua"] / s["idn_ua"] - 1) < 0.03
    assert abs(p["idp_ua"] / s["idp_ua"] - 1) < 0.03
    assert p["cin_ff"] > s["cin_ff"] * 1.05


def test_pdk_untouched(tmp_path, sizes):
    """A full build + DRC + extraction + PEX writes nothing under $PDK_ROOT."""
    stamp = tmp_path / "stamp"
    stamp.write_text("")
    time.sleep(1.1)
    d = tmp_path / "b"
    r = P.layout(d, *sizes)
    drc.magic_drc(r["dir"], r["name"])
    lvs.extract(r["dir"], r["name"])
    pex.extract_pex(r["dir"], r["name"], P.PORTS)
    out = subprocess.run(["find", str(PDK_ROOT), "-newer", str(stamp)], capture_output=True, text=True)
    assert out.stdout.strip() == "", f"files changed under {PDK_ROOT}: {out.stdout[:500]}"


def test_generic_rows_pfet_nfet_with_bodies(tmp_path):
    """place.RowPlan with guard-ring devices (body routed as a net): a pfet
    mirror over an nfet pair is DRC clean in both tools and LVS clean; the
    same cell with a pfet drain left open fails LVS (a body left open would not: the
    abutted n-wells join it)."""
    from oxladder.netlist import Circuit
    from oxladder.signoff.place import RowDevice, RowPlan

    def build(d, faults=()):
        prm = dict(w=2, l=0.5, nf=2, guard=1, topc=0, botc=1, viagl=100, viagr=100)
        gp, gn = M.probe([("sky130_fd_pr__pfet_01v8", prm), ("sky130_fd_pr__nfet_01v8", prm)], d / "probe")
        c = M.Cell("rows")
        plan = RowPlan(c)
        y = plan.row([RowDevice("N1", gn, d="a", g="bias", s="vss", b="vss"),
                      RowDevice("N2", gn, d="b", g="bias", s="vss", b="vss")])
        plan.row([RowDevice("P1", gp, d="a", g="a", s="vdd", b="vdd"),
                  RowDevice("P2", gp, d="b", g="a", s="vdd", b="vdd",
                            open_pins=("d",) if "drain_open" in faults else ())], y=y + 200, gap=0)
        cols = plan.join()
        top = plan.extent[3] + 100
        for n, (cx, lo, hi) in cols.items():
            c.paint_iu("metal1", cx - 32, hi, cx + 32, top + 32)
            c.label_iu(n, "metal1", cx - 32, top - 32, cx + 32, top + 32)
        r = c.build(d)
        ck = Circuit("rows", list(cols))
        ck.nfet("n1", "a", "bias", "vss", "vss", w=4, l=0.5, nf=2)
        ck.nfet("n2", "b", "bias", "vss", "vss", w=4, l=0.5, nf=2)
        ck.pfet("p1", "a", "a", "vdd", "vdd", w=4, l=0.5, nf=2)
        ck.pfet("p2", "b", "a", "vdd", "vdd", w=4, l=0.5, nf=2)
        return r, ck

    r, ck = build(tmp_path / "ok")
    assert drc.magic_drc(r["dir"], "rows").passed
    assert drc.klayout_drc(r["gds"], "rows").passed
    assert lvs.lvs_cell(r["dir"], "rows", ck).passed
    r, ck = build(tmp_path / "bad", ("drain_open",))
    assert not lvs.lvs_cell(r["dir"], "rows", ck).passed


def test_drc_runs_that_check_nothing_fail(tmp_path, built):
    """A missing cell or GDS is a failed run, never a clean result."""
    assert not drc.magic_drc(tmp_path, "nothing_here").passed
    assert not drc.klayout_drc(tmp_path / "nothing_here.gds", "nothing_here").passed
    r = built()
    assert not drc.klayout_drc(r["gds"], "wrong_top_cell").passed
