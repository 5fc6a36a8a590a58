"""Reference and bias layouts signed off: the bandgap (oxladder/blocks/bandgap/layout.py:
5 x 5 common-centroid pnp array, resistor chains, MIMs, MOS rows) and the bias mirrors
(oxladder/blocks/bias/layout.py), each DRC clean in Magic (drc(full)) and KLayout
(sky130A_mr.drc, feol+beol) and LVS clean against the generator's Circuit; planted
layout faults fail their checks.  The bandgap's two faults share one build to keep
the test time down (a metal2 spacing cut for DRC, an open tap-divider segment for LVS:
the clean build shows each check passing without them)."""
import pytest
from conftest import layout_builds

from oxladder.blocks.bandgap import layout as GL
from oxladder.blocks.bias import layout as BL
from oxladder.signoff import drc, lvs


@pytest.fixture(scope="module")
def bg_built(tmp_path_factory):
    return layout_builds(tmp_path_factory, "bandgap_layout", GL.layout)


def test_clean_bandgap_signs_off(bg_built):
    r = bg_built()
    m = drc.magic_drc(r["dir"], r["name"])
    k = drc.klayout_drc(r["gds"], r["name"])
    v = lvs.lvs_cell(r["dir"], r["name"], r["circuit"])
    assert m.passed, m.summary()
    assert k.passed, k.summary()
    assert v.passed, v.summary()
    assert not r["extra"], r["extra"]
    # every kit device of the generator is in the layout: 25 pnp cells, the 1:24 array
    assert sum(1 for n in r["plan"].cell.placed if n.startswith(("Q1_", "Q2_"))) == 25


def test_bandgap_faults_caught(bg_built):
    r = bg_built("spacing_cut", "r2_open")
    assert not drc.magic_drc(r["dir"], r["name"]).passed
    v = lvs.lvs_cell(r["dir"], r["name"], r["circuit"])
    assert not v.passed, v.summary()


@pytest.fixture(scope="module")
def bias_built(tmp_path_factory):
    return layout_builds(tmp_path_factory, "bias_layout", BL.layout)


def test_clean_bias_signs_off(bias_built):
    r = bias_built()
    m = drc.magic_drc(r["dir"], r["name"])
    k = drc.klayout_drc(r["gds"], r["name"])
    v = lvs.lvs_cell(r["dir"], r["name"], r["circuit"])
    assert m.passed, m.summary()
    assert k.passed, k.summary()
    assert v.passed, v.summary()
    assert not r["extra"], r["extra"]       # every device placed by the floorplan


def test_bias_spacing_cut(bias_built):
    r = bias_built("spacing_cut")
    assert not drc.magic_drc(r["dir"], r["name"]).passed
    assert not drc.klayout_drc(r["gds"], r["name"]).passed


@pytest.mark.parametrize("fault,expect", [("net_short", "final result"),
                                          ("mirror_2x", "property errors")])
def test_bias_lvs_faults(bias_built, fault, expect):
    r = bias_built(fault)
    v = lvs.lvs_cell(r["dir"], r["name"], r["circuit"])
    assert not v.passed and any(expect in x for x in v.reasons), v.summary()
