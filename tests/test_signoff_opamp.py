"""The whole op-amp layout (oxladder/blocks/opamp/layout.py) signed off:
DRC clean in Magic (drc(full)) and KLayout (sky130A_mr.drc, feol+beol), LVS
against the generator's Circuit (plus the pair's layout dummies), pair ring
closed; each planted layout fault fails its check."""
import pytest
from conftest import layout_builds

from oxladder.blocks.opamp import layout as L
from oxladder.signoff import drc, lvs, rings


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return layout_builds(tmp_path_factory, "opamp_layout", L.layout)


def test_clean_opamp_signs_off(built):
    r = built()
    m = drc.magic_drc(r["dir"], r["name"])
    k = drc.klayout_drc(r["gds"], r["name"])
    v = lvs.lvs_cell(r["dir"], r["name"], r["circuit"])
    g = rings.check_ring(r["gds"], r["name"], [c * 0.005 for c in r["ring"]])
    assert m.passed, m.summary()
    assert k.passed, k.summary()
    assert v.passed, v.summary()
    assert g.passed and g.detail["gates"] >= 4, g.summary()


def test_spacing_cut(built):
    r = built("spacing_cut")
    assert not drc.magic_drc(r["dir"], r["name"]).passed
    assert not drc.klayout_drc(r["gds"], r["name"]).passed


@pytest.mark.parametrize("fault,expect", [("net_short", "final result"),
                                          ("cmfb_float", "final result"),
                                          ("device_missize", "property errors")])
def test_lvs_faults(built, fault, expect):
    r = built(fault)
    v = lvs.lvs_cell(r["dir"], r["name"], r["circuit"])
    assert not v.passed and any(expect in x for x in v.reasons), v.summary()


def test_ring_gap(built):
    r = built("ring_gap")
    assert not rings.check_ring(r["gds"], r["name"], [c * 0.005 for c in r["ring"]]).passed
