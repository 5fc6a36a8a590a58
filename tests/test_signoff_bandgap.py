"""Reference and bias layouts signed off: the bandgap (oxladder/blocks/bandgap/layout.py:
5 x 5 common-centroid pnp array, resistor chains, MIMs, MOS rows) and the bias mirrors
(oxladder/blocks/bias/layout.py), each DRC clean in Magic (drc(full)) and KLayout
(sky130A_mr.drc, feol+beol) and LVS clean against the generator's Circuit; planted
layout faults fail their checks (the clean layouts: `make test`'s run).  The bandgap's two faults share one build to keep
the test time down (a metal2 spacing cut for DRC, an open tap-divider segment for LVS:
the clean build shows each check passing without them)."""
import pytest
from conftest import layout_builds

from oxladder.blocks.bandgap import layout as GL
from oxladder.blocks.bias import layout as BL
from oxladder.signoff import drc, lvs


@pytest.fixture
def bg_built(tmp_path_factory):
    return layout_builds(tmp_path_factory, "bandgap_layout", GL.layout)


def _clean_rows(ci, block):
    got = {r["measure"]: r for r in ci.rows(block=block, stage="layout")}
    for name in ("drc_magic_errors", "drc_klayout_errors", "lvs_errors"):
        assert not got[name]["error"] and got[name]["value"] == 0, got[name]
    return ci.view(block).layout


def test_clean_bandgap_signs_off(ci):
    """The clean bandgap is `make test`'s run (flow.signoff): its layout rows and placement."""
    r = _clean_rows(ci, "bandgap")
    assert not r["extra"], r["extra"]
    # every kit device of the generator is in the layout: 25 pnp cells, the 1:24 array
    assert sum(1 for n in r["plan"].cell.placed if n.startswith(("Q1_", "Q2_"))) == 25


def test_bandgap_faults_caught(bg_built):
    r = bg_built("spacing_cut", "r2_open")
    assert not drc.magic_drc(r["dir"], r["name"]).passed
    v = lvs.lvs_cell(r["dir"], r["name"], r["circuit"])
    assert not v.passed, v.summary()


@pytest.fixture
def bias_built(tmp_path_factory):
    return layout_builds(tmp_path_factory, "bias_layout", BL.layout)


def test_clean_bias_signs_off(ci):
    r = _clean_rows(ci, "bias")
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
