"""The whole op-amp layout (oxladder/blocks/opamp/layout.py) signed off:
DRC clean in Magic (drc(full)) and KLayout (sky130A_mr.drc, feol+beol), LVS
against the generator's Circuit (plus the pair's layout dummies), pair ring
closed (the clean layout: `make test`'s run); each planted layout fault, laid out
here, fails its check."""
import pytest
from conftest import layout_builds

from oxladder.blocks.opamp import layout as L
from oxladder.signoff import drc, lvs, rings


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return layout_builds(tmp_path_factory, "opamp_layout", L.layout)


def test_clean_opamp_signs_off(ci):
    """The clean layout is `make test`'s run (flow.signoff): its layout rows."""
    got = {r["measure"]: r for r in ci.rows(block="opamp", stage="layout")}
    for name in ("drc_magic_errors", "drc_klayout_errors", "lvs_errors"):
        assert not got[name]["error"] and got[name]["value"] == 0, got[name]
    assert got["ring_closed"]["value"] == 1 and got["ring_gates"]["value"] >= 4, got["ring_gates"]
    v = ci.view("opamp")
    assert (v.dir / f"{v.cell}.mag").exists() and v.gds.exists()


def test_spacing_cut(built):
    r = built("spacing_cut")
    assert not drc.magic_drc(r["dir"], r["name"]).passed
    assert not drc.klayout_drc(r["gds"], r["name"]).passed


# cmfb_float is laid out and judged (LVS, then the output common mode on its extraction) by
# tests/test_flow_signoff.py::test_cmfb_float_fails_lvs_and_common_mode
@pytest.mark.parametrize("fault,expect", [("net_short", "final result"),
                                          ("device_missize", "property errors")])
def test_lvs_faults(built, fault, expect):
    r = built(fault)
    v = lvs.lvs_cell(r["dir"], r["name"], r["circuit"])
    assert not v.passed and any(expect in x for x in v.reasons), v.summary()


def test_ring_gap(built):
    r = built("ring_gap")
    assert not rings.check_ring(r["gds"], r["name"], [c * 0.005 for c in r["ring"]]).passed
