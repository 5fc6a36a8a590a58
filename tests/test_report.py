"""The datasheet shows every spec row, failing ones in red words; it names the run it shows,
what its worst columns cover, and refuses a results file or build folder of mixed runs."""
import json

import pytest

from oxladder import report, spec as specmod
from oxladder.conditions import Condition
from oxladder.results import MixedRunsError, RunRecord, rows_from_measurements
from oxladder.runner import Measurement


def save(path, rows, planned=(), inputs=None, build=None) -> RunRecord:
    """One run's results file (and, with ``build``, that folder stamped as holding the run)."""
    rec = RunRecord(inputs or {})
    rec.add(rows, list(planned))
    rec.write(path)
    if build is not None:
        build.mkdir(parents=True, exist_ok=True)
        (build / "run_id").write_text(rec.run_id + "\n")
    return rec


def test_failing_and_missing_rows_are_shown(tmp_path):
    ms = [Measurement("opamp", "loopgain", "dc_gain_db", Condition(), "sch", [75.0]),
          Measurement("opamp", "loopgain", "ugb_mhz", Condition(), "sch", [60.0])]
    rows = rows_from_measurements(ms)
    planned = [{"block": "opamp", "bench": "loopgain", "stage": "sch", "conditions": ["tt_27C_1v8"]}]
    p = tmp_path / "r.json"
    rec = save(p, rows, planned, {"resolution": 8})
    md = report.write(p, tmp_path / "ds.md").read_text()
    assert f"Run `{rec.run_id}`" in md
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
    save(p, rows)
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
    build = tmp_path / "build"
    save(p, rows, build=build)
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


def test_worst_column_names_its_conditions(tmp_path):
    """The worst column says which conditions it is taken over; for a min row the smallest value,
    for a max row the largest, for abs_max the largest magnitude."""
    ms = [Measurement("opamp", "loopgain", "dc_gain_db", Condition(), "sch", [90.0]),
          Measurement("opamp", "loopgain", "dc_gain_db", Condition("ss", 125, 1.62), "sch", [84.0]),
          Measurement("opamp", "loopgain", "dc_gain_db", Condition("ff", -40, 1.98), "sch", [95.0]),
          Measurement("opamp", "dc", "power_mw", Condition(), "sch", [1.2]),
          Measurement("opamp", "dc", "power_mw", Condition("ss", 125, 1.62), "sch", [1.0]),
          Measurement("opamp", "dc", "power_mw", Condition("ff", -40, 1.98), "sch", [1.5]),
          Measurement("opamp", "dc", "vocm_err_mv", Condition(), "sch", [3.0]),
          Measurement("opamp", "dc", "vocm_err_mv", Condition("ss", 125, 1.62), "sch", [-9.0]),
          Measurement("opamp", "dc", "vocm_err_mv", Condition("ff", -40, 1.98), "sch", [6.0])]
    p = tmp_path / "r.json"
    save(p, rows_from_measurements(ms))
    md = report.write(p, tmp_path / "ds.md").read_text()
    assert "sch worst is over 3 conditions of this run: ff_m40C_1v98, ss_125C_1v62, tt_27C_1v8." in md
    row = lambda rid: next(l for l in md.splitlines() if l.startswith(f"| {rid} |"))
    assert "| 84 (ss_125C_1v62) |" in row("opamp.dc_gain")
    assert "| 1.5 (ff_m40C_1v98) |" in row("opamp.power")
    assert "| -9 (ss_125C_1v62) |" in row("opamp.vocm_error")


def test_refuses_mixed_runs(tmp_path):
    ms = [Measurement("opamp", "loopgain", "dc_gain_db", Condition(), "sch", [90.0])]
    p = tmp_path / "r.json"
    save(p, rows_from_measurements(ms))
    d = json.loads(p.read_text())
    d["rows"][0]["run"] = "another-run"
    p.write_text(json.dumps(d))
    with pytest.raises(MixedRunsError, match="mixes runs"):
        report.write(p, tmp_path / "ds.md")
    d["meta"].pop("run_id")
    p.write_text(json.dumps(d))
    with pytest.raises(MixedRunsError, match="names no run"):
        report.write(p, tmp_path / "ds.md")
    # a build folder holding another run's simulations: its plots would be of that run
    save(p, rows_from_measurements(ms))
    build = tmp_path / "build"
    build.mkdir()
    (build / "run_id").write_text("an-earlier-run\n")
    with pytest.raises(MixedRunsError, match="another run"):
        report.write(p, tmp_path / "ds.md", build)


def test_unmet_section_shows_the_rows_not_met_and_not_built_apart(tmp_path):
    """The datasheet's unmet list: the count line, then the rows not met, then the rows not built
    under their own count, each not-built row named once with its limit."""
    from oxladder import unmet
    p = tmp_path / "r.json"
    save(p, [], [])
    md = report.write(p, tmp_path / "ds.md").read_text().splitlines()
    es = unmet.load()
    c = unmet.counts(es)
    assert f"**{unmet.count_line(es)}**" in md
    i, j = md.index(f"### Not met: {c['not_met']}"), md.index(f"### Not built: {c['not_built']}")
    assert i < j and c["not_built"] > 0
    built_part = "\n".join(md[j:])
    for e in es:
        if not e.built:
            assert built_part.count(f"{e.row} ({e.limit})") == 1, e.row
    # the next release's blocks have their tables, every row NOT MEASURED, and say they are not built
    for b in ("dac10", "bandgap_trim", "opamp33"):
        assert f"## {b}" in md and any(f"block {b} is not built yet" in l for l in md), b
