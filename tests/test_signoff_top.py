"""The routed top (oxladder/blocks/top/layout.py): every block as a sub-cell plus the
glue devices of the top generator, every net between the blocks routed in one channel,
the block supplies on the vdd/vss rings.  Clean: zero DRC errors in Magic (drc(full))
and KLayout (sky130A_mr.drc, feol+beol), LVS against the top generator's Circuit (each
block as the sub-circuit its own LVS uses) matches uniquely with pins and properties,
and the sign-off stage gives drc/lvs/area rows.  Planted faults, each caught:
spacing_cut (metal4 0.1 um from the vss ring: both DRCs), net_short (outp and outn
tracks joined: LVS), route_open (the bias block's ibg pin off its track: LVS).

The clean top is `make test`'s run (build/ci, laid out with the blocks' own sign-off layouts);
each fault build here reuses its block layouts (read only), so the fault tests run side by
side."""
from pathlib import Path

import pytest

from oxladder.blocks.top import layout as TL
from oxladder.blocks.top import signoff as TS
from oxladder.signoff import drc, lvs, stage



def test_floorplan_two_shelves_without_overlap():
    sizes = {"a": (100, 50), "b": (60, 40), "c": (30, 90), "d": (100, 20)}
    lo, hi, (W, H) = TL.floorplan(sizes, gap=5, channel=10)
    assert sorted(lo + hi) == sorted(sizes) and lo and hi
    for shelf in (lo, hi):
        assert sum(sizes[n][0] for n in shelf) + 5 * (len(shelf) - 1) <= W
    assert H == max(sizes[n][1] for n in lo) + 10 + max(sizes[n][1] for n in hi)
    assert W * H <= (100 + 60 + 5) * (90 + 10 + 100)   # no worse than an obvious split


def test_track_order_keeps_facing_drops_apart():
    # a lower-shelf drop of "a" and an upper-shelf drop of "b" at the same x: a's track lower
    drops = [("a", 1000, "lo", "metal1"), ("b", 1050, "hi", "metal1"), ("a", 5000, "hi", "metal1"),
             ("b", 9000, "lo", "metal1")]
    tracks, _ = TL._track_order(["b", "a"], drops, wide=set())
    assert tracks["a"][0] < tracks["b"][0]
    # and the opposite pair too: no order satisfies both
    drops.append(("b", 7000, "lo", "metal1"))
    drops.append(("a", 7010, "hi", "metal1"))
    with pytest.raises(Exception, match="cyclic"):
        TL._track_order(["a", "b"], drops, wide=set())


def test_track_rows_shared_only_when_apart():
    # a and b run apart: one row; c overlaps both; outp/outn keep rows of their own
    drops = [("a", 1000, "lo", "metal1"), ("a", 2000, "hi", "metal1"),
             ("b", 5000, "lo", "metal1"), ("b", 6000, "hi", "metal1"),
             ("c", 1500, "lo", "metal1"), ("c", 5500, "hi", "metal1"),
             ("outp", 9000, "lo", "metal1"), ("outp", 9500, "hi", "metal1"),
             ("outn", 12000, "lo", "metal1"), ("outn", 12500, "hi", "metal1")]
    nets = ["a", "b", "c", "outp", "outn"]
    tracks, h = TL._track_order(nets, drops, wide=set())
    assert tracks["a"][0] == tracks["b"][0]
    assert tracks["c"][0] != tracks["a"][0]
    assert tracks["outp"][0] != tracks["outn"][0]
    assert len({tracks[n][0] for n in nets}) == 4
    _, h_own = TL._track_order(nets, drops, wide=set(), share=False)
    assert h < h_own
    # a vertical constraint still holds inside shared rows: b's lower-shelf drop under
    # a's upper-shelf drop puts b below a
    drops.append(("b", 1990, "lo", "metal1"))
    tracks, _ = TL._track_order(nets, drops, wide=set())
    assert tracks["b"][0] < tracks["a"][0]


@pytest.fixture
def clean(ci):
    """The routed top of `make test`'s run (flow.signoff lays its blocks out first)."""
    return ci.view("top")


def test_clean_top_signed_off(clean, ci):
    v = clean
    rows = {r["measure"]: r for r in ci.rows(block="top", stage="layout")}
    assert set(rows) == {"drc_magic_errors", "drc_klayout_errors", "lvs_errors", "area_mm2"}
    for name, r in rows.items():
        assert not r["error"], (name, r["error"])
    assert rows["drc_magic_errors"]["value"] == 0
    assert rows["drc_klayout_errors"]["value"] == 0
    assert rows["lvs_errors"]["value"] == 0
    assert rows["area_mm2"]["value"] == pytest.approx(v.area_um2 * 1e-6)
    # the top reused the blocks' own sign-off layouts (each laid out once in the run)
    for blk in ("bandgap", "bias", "opamp", "dac"):
        assert Path(v.blocks[blk]["dir"]).resolve() == (ci.build / "layout" / blk).resolve(), blk
    # the LVS compared the blocks as sub-circuits, with the top's pins
    report = (v.dir / f"lvs_{v.cell}.out").read_text()
    for blk in ("oxl_bandgap", "oxl_bias", "oxl_opamp", "dac8"):
        assert f"Device classes {blk} and {blk} are equivalent" in report
    assert f"Device classes {v.cell} and {v.cell} are equivalent" in report
    assert report.rstrip().count("Final result: Circuits match uniquely.") >= 1


def _build(clean, tmp_path, fault):
    return TL.layout(tmp_path / fault, faults=(fault,), blocks=clean.blocks)


def test_top_spacing_cut_caught(clean, tmp_path):
    r = _build(clean, tmp_path, "spacing_cut")
    assert not drc.magic_drc(r["dir"], r["name"]).passed
    assert not drc.klayout_drc(r["gds"], r["name"]).passed


@pytest.mark.parametrize("fault", ["net_short", "route_open"])
def test_top_lvs_faults_caught(clean, tmp_path, fault):
    r = _build(clean, tmp_path, fault)
    v = lvs.lvs_cell(r["dir"], r["name"], r["lvs_circuit"])
    assert not v.passed, fault
    assert any("final result" in x for x in v.reasons), v.reasons


def test_top_rc_extraction_reduced(clean):
    """The chain's extraction (R+C, resistors below R_MIN shorted) is built without
    simulating it (seconds): every port kept, fewer resistors, resistance still in."""
    import dataclasses
    import re

    from oxladder.blocks.top.generator import generate
    from oxladder.config import Inputs
    from oxladder.signoff import pex
    circ = generate(Inputs())
    t = stage.PexTarget(circ.name, list(circ.ports), benches=TS.PEX_BENCHES, rmin=TS.R_MIN,
                        conditions=TS.PEX_CONDITIONS)
    text = stage.extract(dataclasses.replace(clean, pex=t))
    full = pex.extract_pex(clean.dir, clean.cell, list(circ.ports), name=circ.name)
    head = re.search(rf"^\.subckt {circ.name} (.*)$", text, re.M).group(1).split()
    assert head == list(circ.ports)
    n_red = len(re.findall(r"^R\S*\s", text, re.M))
    assert 0 < n_red < full["resistors"]
    vals = [pex._value(l.split()[3]) for l in text.splitlines() if re.match(r"R\S*\s", l)]
    assert min(vals) >= TS.R_MIN or all(l.split()[1] in circ.ports and l.split()[2] in circ.ports
                                        for l in text.splitlines() if re.match(r"R\S*\s", l)
                                        and pex._value(l.split()[3]) < TS.R_MIN)
