"""The top floorplan (oxladder/blocks/top/layout.py): every block as a sub-cell plus the
glue devices of the top generator, vdd/vss rings.  Clean: zero DRC errors in Magic
(drc(full)) and KLayout (sky130A_mr.drc, feol+beol), and the sign-off stage gives the
outline area as the top.area figure.  Planted spacing_cut (metal4 0.1 um from the vss
ring): both DRCs fail and the stage gives an error row, never an area.  The top is not
routed between blocks: no top LVS yet (the view is floorplan_only)."""
import shutil

import pytest

from oxladder.blocks.top import layout as TL
from oxladder.blocks.top import signoff as TS
from oxladder.signoff import drc, stage

pytestmark = pytest.mark.skipif(any(shutil.which(t) is None for t in ("magic", "klayout")),
                                reason="layout tools missing")


def test_floorplan_packs_without_overlap():
    sizes = {"a": (100, 50), "b": (60, 40), "c": (30, 90), "d": (100, 20)}
    pos, (W, H) = TL.floorplan(sizes, gap=5)
    boxes = {n: (x, y, x + sizes[n][0], y + sizes[n][1]) for n, (x, y) in pos.items()}
    for a in boxes:
        assert boxes[a][2] <= W and boxes[a][3] <= H
        for b in boxes:
            if a < b:
                A, B = boxes[a], boxes[b]
                assert A[2] <= B[0] or B[2] <= A[0] or A[3] <= B[1] or B[3] <= A[1], (a, b)
    assert W * H <= (100 + 60 + 30 + 100 + 15) * 90      # no worse than one shelf


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return TS.view(tmp_path_factory.mktemp("top_layout") / "clean", None)


def test_clean_top_floorplan(clean):
    v = clean
    assert drc.magic_drc(v.dir, v.cell).passed
    assert drc.klayout_drc(v.gds, v.cell).passed
    rows = stage.judge(v, "top", log=lambda *_: None)
    assert [r.name for r in rows] == ["area_mm2"]
    assert not rows[0].error and rows[0].values == [pytest.approx(v.area_um2 * 1e-6)]
    assert 0.2 < v.area_um2 * 1e-6 < 1.0


def test_top_spacing_cut_caught(clean, tmp_path):
    # the fault is in the top cell only: reuse the clean build's block layouts
    r = TL.layout(tmp_path / "cut", faults=("spacing_cut",), blocks=clean.blocks)
    v = stage.View(dir=r["dir"], cell=r["name"], gds=r["gds"], circuit=r["circuit"],
                   area_um2=r["area_um2"], floorplan_only=TS.NOT_SIGNED_OFF)
    assert not drc.magic_drc(v.dir, v.cell).passed
    assert not drc.klayout_drc(v.gds, v.cell).passed
    rows = stage.judge(v, "top", log=lambda *_: None)
    assert rows[0].error and rows[0].values == []
