"""The unmet list (oxladder/spec/unmet.yaml): it loads only when every entry names a spec row
with the table's own limit and brief figure; it holds a run when every failing, erroring or
missing row is listed and no listed row passed; `make test`'s run holds it; and a release is
refused while it holds a row."""
import json
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from oxladder import results as res
from oxladder import spec as specmod
from oxladder import unmet
from oxladder.conditions import Condition, mc_set
from oxladder.runner import Measurement

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def spec_small():
    return specmod.load(CASES / "spec_small.yaml")


def entry(row="amp.gain", stage="sch", conditions=("ss_*",), limit=">= 80 dB", brief=">= 80 dB", **kw):
    e = {"row": row, "stage": stage, "conditions": list(conditions),
         "last": {"value": 78.5, "at": "ss_125C_1v62", "date": "2026-12-17", "form": "short"},
         "limit": limit, "brief": brief,
         "why": "the second stage runs out of gain at the hot slow corner",
         "fix": "a longer second-stage device, derived in hand.py first"}
    e.update(kw)
    return e


def write_list(tmp_path, *entries) -> Path:
    p = tmp_path / "unmet.yaml"
    p.write_text(yaml.safe_dump({"entries": list(entries)}, sort_keys=False))
    return p


def run_data(gain_tt=85.0, gain_ss=78.5, mc=(0.1, -0.2, 0.3, 0.0)):
    ms = [Measurement("amp", "ac", "gain_db", Condition(), "sch", [gain_tt]),
          Measurement("amp", "ac", "gain_db", Condition("ss", 125, 1.62), "sch", [gain_ss]),
          Measurement("amp", "mc", "vos_mv", mc_set(len(mc)), "sch", list(mc))]
    rows = res.rows_from_measurements(ms, spec_small())
    planned = [{"block": "amp", "bench": "ac", "stage": "sch", "conditions": ["tt_27C_1v8", "ss_125C_1v62"]},
               {"block": "amp", "bench": "mc", "stage": "sch", "conditions": [mc_set(len(mc)).name]}]
    return {"meta": {}, "planned": planned, "rows": rows}


def judge(tmp_path, data, *entries):
    es = unmet.load(write_list(tmp_path, *entries), spec_small())
    return unmet.judge(data, es, spec_small())


# ---------------------------------------------------------------------------
def test_listed_failure_holds(tmp_path):
    j = judge(tmp_path, run_data(), entry())
    assert j.ok and not j.unlisted and not j.stale
    assert j.lines[0]["state"] == "still unmet" and "78.5" in j.lines[0]["this_run"]


def test_planted_unlisted_failure_fails(tmp_path):
    """A failing row that no entry covers fails the run: here typical fails too."""
    j = judge(tmp_path, run_data(gain_tt=79.9), entry())
    assert not j.ok and [(l["row"], l["corner"]) for l in j.unlisted] == [("amp.gain", "tt_27C_1v8")]
    assert "UNLISTED: amp.gain sch @ tt_27C_1v8" in unmet.format_list(unmet.load(
        write_list(tmp_path, entry()), spec_small()), j, spec_small())


def test_planted_stale_entry_fails(tmp_path):
    """An entry whose row this run measured and passed is stale: the run fails."""
    j = judge(tmp_path, run_data(gain_ss=80.0), entry())
    assert not j.ok and len(j.stale) == 1 and not j.unlisted
    assert j.lines[0]["state"].startswith("STALE")


def test_pattern_covering_a_passing_condition_is_stale(tmp_path):
    """A pattern must cover only conditions that fail: '*' over tt (passing) and ss (failing)."""
    j = judge(tmp_path, run_data(), entry(conditions=["*"]))
    assert not j.ok and [l["corner"] for _, l in j.stale] == ["tt_27C_1v8"]


def test_error_and_missing_rows_need_an_entry(tmp_path):
    d = run_data()
    d["rows"] = [r for r in d["rows"] if not (r["bench"] == "mc")]      # planned, not measured
    j = judge(tmp_path, d, entry())
    assert not j.ok and j.unlisted[0]["row"] == "amp.offset_mc" and j.unlisted[0]["verdict"].startswith("MISSING")
    mc = entry(row="amp.offset_mc", conditions=["mc_*"], limit="within ±5 mV", brief="-")
    assert judge(tmp_path, d, entry(), mc).ok


def test_bench_never_run_is_covered_by_star(tmp_path):
    d = run_data()
    d["planned"] = [p for p in d["planned"] if p["bench"] != "mc"]
    d["rows"] = [r for r in d["rows"] if r["bench"] != "mc"]
    lines, _ = res.check(d, spec_small())
    miss = [l for l in lines if "bench not run" in l["verdict"]]
    assert miss and miss[0]["stage"] == "sch"
    mc = entry(row="amp.offset_mc", conditions=["*"], limit="within ±5 mV", brief="-")
    assert judge(tmp_path, d, entry(), mc).ok


def test_entry_of_a_condition_not_run_is_not_judged(tmp_path):
    """The full form's entries in a short run: shown, not judged."""
    j = judge(tmp_path, run_data(), entry(), entry(conditions=["sf_m40C_1v62"]))
    assert j.ok and j.lines[1]["this_run"] == "not run here"


@pytest.mark.parametrize("change,words", [
    (dict(row="amp.nothing"), "names no spec row"),
    (dict(stage="layout"), "judged at stage"),
    (dict(stage="xyz"), "stage must be"),
    (dict(limit=">= 70 dB"), "not the spec table's"),
    (dict(brief="-"), "brief figure"),
    (dict(conditions=[]), "non-empty list"),
    (dict(why="bad"), "say it in words"),
    (dict(last={"value": "low", "at": "", "date": "2026-12-17", "form": "short"}), "number or null"),
    (dict(last={"value": 1.0, "at": "", "date": "yesterday", "form": "short"}), "YYYY-MM-DD"),
    (dict(last={"value": 1.0, "at": "", "date": "2026-12-17", "form": "long"}), "form must be"),
])
def test_bad_entries_do_not_load(tmp_path, change, words):
    with pytest.raises(unmet.UnmetError, match=words):
        unmet.load(write_list(tmp_path, entry(**change)), spec_small())


def test_unknown_key_and_twice_listed(tmp_path):
    with pytest.raises(unmet.UnmetError, match="keys must be"):
        unmet.load(write_list(tmp_path, entry(extra=1)), spec_small())
    with pytest.raises(unmet.UnmetError, match="listed twice"):
        unmet.load(write_list(tmp_path, entry(), entry()), spec_small())


def test_empty_list_prints_none(tmp_path):
    es = unmet.load(write_list(tmp_path), spec_small())
    assert es == [] and unmet.format_list(es, spec_rows=spec_small()).splitlines()[-1] == "unmet: none"
    j = unmet.judge(run_data(gain_ss=85.0), es, spec_small())
    assert j.ok and unmet.format_list(es, j, spec_small()).splitlines()[-1] == "unmet: none"


# ---------------------------------------------------------------------------
def test_the_committed_list_loads():
    entries = unmet.load()
    ids = {r.id for r in specmod.load()}
    assert all(e.row in ids for e in entries)


def test_ci_run_holds_the_list(ci):
    """`make test`'s run (build/ci) against the committed list: every row that is not met is
    listed, and no listed row passed.  The same judgement ends `make test`'s log."""
    j = unmet.judge(ci.data, unmet.load(), blocks=ci.data["meta"].get("blocks"))
    assert j.ok, unmet.format_list(unmet.load(), j)


def test_planted_faults_in_the_ci_run(ci):
    """On `make test`'s own results: a typical DC gain planted just under its limit is an
    unlisted failure, and an entry planted on a row the run passed is stale."""
    import copy
    entries = unmet.load()
    data = copy.deepcopy(ci.data)
    row = next(r for r in data["rows"] if r["spec_id"] == "opamp.dc_gain" and r["stage"] == "sch"
               and r["corner"] == "tt_27C_1v8")
    row["value"] = 79.99
    j = unmet.judge(data, entries, blocks=data["meta"].get("blocks"))
    assert not j.ok and [(l["row"], l["corner"]) for l in j.unlisted] == [("opamp.dc_gain", "tt_27C_1v8")]
    planted = unmet.Entry("opamp.dc_gain", "sch", ["tt_27C_1v8"],
                          {"value": 79.0, "at": "tt_27C_1v8", "date": "2026-12-17", "form": "short"},
                          "planted", "planted", ">= 80 dB", ">= 80 dB")
    j = unmet.judge(ci.data, entries + [planted], blocks=ci.data["meta"].get("blocks"))
    assert not j.ok and [(e.row, l["corner"]) for e, l in j.stale] == [("opamp.dc_gain", "tt_27C_1v8")]


def cli(*args):
    return subprocess.run([sys.executable, "-m", "oxladder", *args], cwd=ROOT, capture_output=True, text=True)


def test_cli_unmet_exit_codes(tmp_path):
    r = cli("unmet")
    assert r.returncode == 0 and "row" in r.stdout.splitlines()[0] or r.stdout.strip() == "unmet: none"
    bad = tmp_path / "r.json"
    bad.write_text(json.dumps({"meta": {"blocks": ["opamp"]}, "planned": [], "rows": []}))
    r = cli("unmet", "--results", str(bad))
    assert r.returncode == 1 and "UNLISTED" in r.stdout
    r = cli("unmet", "--unmet", str(tmp_path / "none.yaml"))
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and "cannot read the unmet list" in r.stderr


def test_release_refused_while_the_list_holds_a_row(tmp_path):
    r = cli("release", "--dry-run", "--results", str(tmp_path / "r.json"))
    if unmet.load():
        assert r.returncode == 1 and "release refused: the unmet list holds" in r.stderr
    # with an empty list it still needs a full run that passes
    empty = write_list(tmp_path)
    r = cli("release", "--dry-run", "--unmet", str(empty), "--results", str(tmp_path / "r.json"))
    assert r.returncode == 1 and "no results file" in r.stderr
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"meta": {"inputs": {"form": "short"}, "signoff": True}, "planned": [], "rows": []}))
    r = cli("release", "--dry-run", "--unmet", str(empty), "--results", str(short))
    assert r.returncode == 1 and "not a full-form run" in r.stderr
    full = tmp_path / "full.json"
    full.write_text(json.dumps({"meta": {"inputs": {"form": "full"}, "signoff": True}, "planned": [], "rows": []}))
    r = cli("release", "--dry-run", "--unmet", str(empty), "--results", str(full))
    assert r.returncode == 1 and "do not pass" in r.stderr
