"""The datasheet shows every spec row, failing ones in red words."""
import json

from oxladder import report, spec as specmod
from oxladder.conditions import Condition
from oxladder.results import rows_from_measurements
from oxladder.runner import Measurement


def test_failing_and_missing_rows_are_shown(tmp_path):
    ms = [Measurement("opamp", "loopgain", "dc_gain_db", Condition(), "sch", [75.0]),
          Measurement("opamp", "loopgain", "ugb_mhz", Condition(), "sch", [60.0])]
    rows = rows_from_measurements(ms)
    planned = [{"block": "opamp", "bench": "loopgain", "stage": "sch", "conditions": ["tt_27C_1v8"]}]
    p = tmp_path / "r.json"
    p.write_text(json.dumps({"meta": {"inputs": {"resolution": 8}}, "planned": planned, "rows": rows}))
    md = report.write(p, tmp_path / "ds.md").read_text()
    line = next(l for l in md.splitlines() if l.startswith("| opamp.dc_gain "))
    assert "75" in line and "FAIL" in line and "color:red" in line
    line = next(l for l in md.splitlines() if l.startswith("| opamp.ugb "))
    assert "60" in line and line.rstrip().endswith("PASS |")
    for r in specmod.load():
        assert f"| {r.id} |" in md, r.id
    assert "NOT MEASURED" in next(l for l in md.splitlines() if l.startswith("| top.area "))


def test_layout_section_shows_area_and_red_drc(tmp_path):
    ms = [Measurement("opamp", "layout", "drc_magic_errors", Condition(), "layout", [3.0]),
          Measurement("opamp", "layout", "lvs_errors", Condition(), "layout", [0.0]),
          Measurement("opamp", "layout", "area_mm2", Condition(), "layout", [0.045]),
          Measurement("dac", "layout", "area_mm2", Condition(), "layout", [0.062])]
    rows = rows_from_measurements(ms)
    p = tmp_path / "r.json"
    p.write_text(json.dumps({"meta": {}, "planned": [], "rows": rows}))
    md = report.write(p, tmp_path / "ds.md").read_text()
    line = next(l for l in md.splitlines() if l.startswith("| opamp | 0.045"))
    assert "color:red" in line and "**3**" in line          # 3 DRC errors, in red
    assert "0.107 mm2" in md                                  # the sum of block cells
    assert "open_pdks" in md or "version not found" in md


def test_power_per_block_and_layout_pictures(tmp_path):
    ms = [Measurement("opamp", "dc", "power_mw", Condition(), "sch", [1.3]),
          Measurement("opamp", "layout", "area_mm2", Condition(), "layout", [0.045]),
          Measurement("dac", "layout", "area_mm2", Condition(), "layout", [0.05])]
    rows = rows_from_measurements(ms)
    p = tmp_path / "r.json"
    p.write_text(json.dumps({"meta": {}, "planned": [], "rows": rows}))
    build = tmp_path / "build"
    pic = build / "layout" / "opamp" / "opamp_layout.png"
    pic.parent.mkdir(parents=True)
    pic.write_bytes(b"\x89PNG fake")
    md = report.write(p, tmp_path / "docs" / "ds.md", build).read_text()
    line = next(l for l in md.splitlines() if l.startswith("| opamp.power | mW |"))
    assert "| 1.3 |" in line
    assert "![opamp layout](datasheet/opamp_layout.png)" in md
    assert (tmp_path / "docs" / "datasheet" / "opamp_layout.png").exists()
    # a block whose picture was not drawn is said so, in red, never silently left out
    assert "no layout picture of dac" in md and "color:red" in md.split("no layout picture of dac")[0][-60:]
