"""The unmet list (oxladder/spec/unmet.yaml): it loads only when every entry names a spec row
with the table's own limit and specified figure; it holds a run when every failing, erroring or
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


def entry(row="amp.gain", stage="sch", conditions=("ss_*",), limit=">= 80 dB", specified=">= 80 dB", **kw):
    e = {"row": row, "stage": stage, "conditions": list(conditions),
         "last": {"value": 78.5, "at": "ss_125C_1v62", "date": "2026-12-17", "form": "short"},
         "limit": limit, "specified": specified,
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
    mc = entry(row="amp.offset_mc", conditions=["mc_*"], limit="within ±5 mV", specified="-")
    assert judge(tmp_path, d, entry(), mc).ok


def test_bench_never_run_is_covered_by_star(tmp_path):
    d = run_data()
    d["planned"] = [p for p in d["planned"] if p["bench"] != "mc"]
    d["rows"] = [r for r in d["rows"] if r["bench"] != "mc"]
    lines, _ = res.check(d, spec_small())
    miss = [l for l in lines if "bench not run" in l["verdict"]]
    assert miss and miss[0]["stage"] == "sch"
    mc = entry(row="amp.offset_mc", conditions=["*"], limit="within ±5 mV", specified="-")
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
    (dict(specified="-"), "specified figure"),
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
    es = unmet.load()
    c = unmet.counts(es)
    out = r.stdout.splitlines()
    assert r.returncode == 0 and out[-1] == f"unmet: {c['not_met']} not met ({c['out_of_reach']} out of reach), " \
        f"{c['not_built']} not built"
    # the rows not met first, then the rows not built, each under its count
    assert out[0] == f"not met: {c['not_met']}" and f"not built: {c['not_built']}" in out
    assert out.index(f"not built: {c['not_built']}") > out.index(f"not met: {c['not_met']}")
    bad = tmp_path / "r.json"
    bad.write_text(json.dumps({"meta": {"blocks": ["opamp"]}, "planned": [], "rows": []}))
    r = cli("unmet", "--results", str(bad))
    assert r.returncode == 1 and "UNLISTED" in r.stdout
    r = cli("unmet", "--unmet", str(tmp_path / "none.yaml"))
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and "cannot read the unmet list" in r.stderr


def test_release_refused_while_the_list_holds_a_row(tmp_path):
    r = cli("release", "--dry-run", "--results", str(tmp_path / "r.json"))
    assert unmet.load() and r.returncode == 1 and "release refused: the unmet list holds" in r.stderr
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


# ---------------------------------------------------------------------------
# The part not built, and rows out of reach
def write_doc(tmp_path, entries=(), not_built=()) -> Path:
    p = tmp_path / "unmet.yaml"
    p.write_text(yaml.safe_dump({"entries": list(entries), "not_built": list(not_built)}, sort_keys=False))
    return p


NOT_BUILT = {"rows": ["amp.offset_mc"], "what": "the Monte Carlo bench of the amplifier",
             "why": "no fixed-seed loop has been written for it yet",
             "takes": "a fixed-seed mc_source loop around the offset deck"}


def test_not_built_rows_print_apart_with_counts(tmp_path):
    es = unmet.load(write_doc(tmp_path, [entry()], [NOT_BUILT]), spec_small())
    assert [(e.row, e.built, e.stage) for e in es] == [("amp.gain", True, "sch"), ("amp.offset_mc", False, "sch+pex")]
    text = unmet.format_list(es, spec_rows=spec_small()).splitlines()
    assert text[0] == "not met: 1" and "not built: 1" in text
    assert text.index("not built: 1") > text.index("not met: 1")
    assert text[-1] == "unmet: 1 not met (0 out of reach), 1 not built"
    assert any("building it takes: a fixed-seed mc_source loop" in l for l in text)


def test_a_block_not_built_covers_every_row_of_it(tmp_path):
    group = {k: v for k, v in NOT_BUILT.items() if k != "rows"}
    es = unmet.load(write_doc(tmp_path, [], [dict(group, block="amp")]), spec_small())
    assert sorted(e.row for e in es) == ["amp.gain", "amp.offset_mc"] and not any(e.built for e in es)


@pytest.mark.parametrize("group,words", [
    ({"rows": ["amp.nothing"]}, "names no spec row"),
    ({"rows": []}, "non-empty list"),
    ({"block": "nokit"}, "keys must be"),          # both block and rows
    ({"why": "none"}, "say it in words"),
])
def test_bad_not_built_groups_do_not_load(tmp_path, group, words):
    with pytest.raises(unmet.UnmetError, match=words):
        unmet.load(write_doc(tmp_path, [], [dict(NOT_BUILT, **group)]), spec_small())


def test_a_not_built_block_without_rows_is_refused(tmp_path):
    group = {k: v for k, v in NOT_BUILT.items() if k != "rows"}
    with pytest.raises(unmet.UnmetError, match="has no spec row"):
        unmet.load(write_doc(tmp_path, [], [dict(group, block="nokit")]), spec_small())


def test_a_row_both_not_met_and_not_built_is_refused(tmp_path):
    mc = entry(row="amp.offset_mc", conditions=["mc_*"], limit="within ±5 mV", specified="-")
    with pytest.raises(unmet.UnmetError, match="listed twice"):
        unmet.load(write_doc(tmp_path, [mc], [NOT_BUILT]), spec_small())


def test_not_built_holds_while_the_bench_is_not_run_and_goes_stale_once_it_runs(tmp_path):
    es = unmet.load(write_doc(tmp_path, [entry()], [NOT_BUILT]), spec_small())
    d = run_data()
    d["planned"] = [p for p in d["planned"] if p["bench"] != "mc"]
    d["rows"] = [r for r in d["rows"] if r["bench"] != "mc"]
    j = unmet.judge(d, es, spec_small())
    assert j.ok and j.lines[1]["state"] == "not built"
    # the bench exists now and ran (it passes or fails alike): the not-built group is stale
    for mc in ((0.1, -0.2, 0.3, 0.0), (9.0, 9.1, 9.2, 9.3)):
        j = unmet.judge(run_data(mc=mc), es, spec_small())
        assert not j.ok and [e.row for e, _ in j.stale] == ["amp.offset_mc"], mc
        assert j.lines[1]["state"] == "STALE: built now"
        assert "is listed as not built but this run simulated it" in unmet.format_list(es, j, spec_small())


def attempts(n, figures=(77.0, 78.9, 78.2)):
    return [{"date": "2026-12-1%d" % k, "tried": f"a longer second-stage device, try {k}", "figure": figures[k]}
            for k in range(n)]


ANALYSIS = "the gain is bounded by the stage's intrinsic gain at this corner"


@pytest.mark.parametrize("extra,want", [
    ({}, False), ({"analysis": ANALYSIS}, False), ({"attempts": attempts(3)}, False),
    ({"analysis": ANALYSIS, "attempts": attempts(2)}, False), ({"analysis": ANALYSIS, "attempts": attempts(3)}, True),
])
def test_out_of_reach_needs_the_analysis_and_three_attempts(tmp_path, extra, want):
    e = unmet.load(write_doc(tmp_path, [entry(**extra)]), spec_small())[0]
    assert e.out_of_reach == want


def test_out_of_reach_prints_its_best_figure(tmp_path):
    e = unmet.load(write_doc(tmp_path, [entry(analysis=ANALYSIS, attempts=attempts(3))]), spec_small())[0]
    # the best figure is the one nearest the limit (a min row: the largest), the last value included
    assert e.best(spec_small()[0]) == 78.9
    text = unmet.format_list([e], spec_rows=spec_small())
    assert "out of reach, best 78.9 dB" in text and "unmet: 1 not met (1 out of reach), 0 not built" in text
    assert "attempt 3 (2026-12-12): a longer second-stage device, try 2 -> 78.2 dB" in text


@pytest.mark.parametrize("bad,words", [
    ({"date": "2026-12-10", "tried": "a longer device in stage two", "figure": None}, "the number it gave"),
    ({"date": "then", "tried": "a longer device in stage two", "figure": 1.0}, "YYYY-MM-DD"),
    ({"date": "2026-12-10", "tried": "more", "figure": 1.0}, "say it in words"),
    ({"date": "2026-12-10", "figure": 1.0}, "must hold"),
])
def test_bad_attempts_do_not_load(tmp_path, bad, words):
    with pytest.raises(unmet.UnmetError, match=words):
        unmet.load(write_doc(tmp_path, [entry(attempts=[bad])]), spec_small())


def full_run(tmp_path, fail_row=None, fail_value=None) -> Path:
    """A full-form results file with sign-off in which every row of the project's spec table is
    measured inside its limit, but ``fail_row`` (at typical, value ``fail_value``)."""
    def inside(r):
        lim = r.limit
        if "min" in lim and "max" in lim:
            return (lim["min"] + lim["max"]) / 2
        if "min" in lim:
            return lim["min"] + abs(lim["min"]) * 0.1 + 1
        if "max" in lim:
            return lim["max"] * 0.5
        return 0.0
    ms, planned = [], {}
    for r in specmod.load():
        stage = "layout" if r.bench == "layout" else "sch"
        cond = mc_set(40) if r.mc else Condition()
        v = fail_value if r.id == fail_row else inside(r)
        ms.append(Measurement(r.block, r.bench, r.measure, cond, stage, [v] * (40 if r.mc else 1)))
        planned.setdefault((r.block, r.bench, stage), set()).add(cond.name)
    rows = res.rows_from_measurements(ms)
    p = tmp_path / "full.json"
    p.write_text(json.dumps({"meta": {"inputs": {"form": "full"}, "signoff": True, "run_id": "r1"},
                             "planned": [{"block": b, "bench": n, "stage": s, "conditions": sorted(c)}
                                         for (b, n, s), c in planned.items()],
                             "rows": rows}))
    return p


OOR_ROW = dict(row="opamp.psrr_vss_dc", conditions=["tt_27C_1v8"], limit=">= 60 dB", specified="-",
               last={"value": 55.0, "at": "tt_27C_1v8", "date": "2026-12-17", "form": "full"},
               analysis="the supply rejection is bounded by the tail's output resistance at this corner")


def test_release_allowed_with_only_a_row_out_of_reach(tmp_path):
    results = full_run(tmp_path, "opamp.psrr_vss_dc", 55.0)
    ok = write_doc(tmp_path, [entry(**OOR_ROW, attempts=attempts(3, (52.0, 55.5, 54.0)))])
    r = cli("release", "--dry-run", "--unmet", str(ok), "--results", str(results))
    assert r.returncode == 0, r.stderr
    assert "would run: git tag" in r.stdout
    assert "out of reach: opamp.psrr_vss_dc sch @ tt_27C_1v8: best 55.5 dB" in r.stdout


@pytest.mark.parametrize("extra,words", [
    ({}, "release refused: the unmet list holds 1 row(s) not met and not shown out of reach"),
    ({"attempts": attempts(2, (52.0, 55.5))}, "not shown out of reach"),
])
def test_release_refused_with_a_plain_row_or_two_attempts(tmp_path, extra, words):
    results = full_run(tmp_path, "opamp.psrr_vss_dc", 55.0)
    doc = write_doc(tmp_path, [entry(**OOR_ROW, **extra)])
    r = cli("release", "--dry-run", "--unmet", str(doc), "--results", str(results))
    assert r.returncode == 1 and words in r.stderr, r.stderr


def test_release_refused_with_a_not_built_row_or_another_failure(tmp_path):
    results = full_run(tmp_path, "opamp.psrr_vss_dc", 55.0)
    oor = entry(**OOR_ROW, attempts=attempts(3, (52.0, 55.5, 54.0)))
    nb = {"rows": ["top.inl_mc"], "what": "the chain's Monte Carlo bench", "why": "no loop is written for it",
          "takes": "a fixed-seed loop around the staircase"}
    r = cli("release", "--dry-run", "--unmet", str(write_doc(tmp_path, [oor], [nb])), "--results", str(results))
    assert r.returncode == 1 and "and 1 row(s) not built" in r.stderr, r.stderr
    # out of reach covers its own row and condition only: another row failing just past its limit refuses
    results = full_run(tmp_path, "opamp.dc_gain", 79.99)
    r = cli("release", "--dry-run", "--unmet", str(write_doc(tmp_path, [oor])), "--results", str(results))
    assert r.returncode == 1 and "do not pass and are not out of reach" in r.stderr, r.stderr


def test_the_committed_list_names_every_row_not_built():
    """Every row of a block that does not exist yet is on the not-built part, and every
    not-built row's block or bench really is missing (a built one must be measured instead)."""
    import importlib
    import importlib.util
    from oxladder.config import make_inputs
    es = unmet.load()
    rows = specmod.load()
    not_built = {e.row for e in es if not e.built}
    absent = {r.block for r in rows if importlib.util.find_spec(f"oxladder.blocks.{r.block}") is None}
    assert absent == {"dac10", "bandgap_trim", "opamp33"}
    assert {r.id for r in rows if r.block in absent} <= not_built
    assert {r.id for r in rows if r.release == "next"} <= not_built
    inputs = make_inputs(None)
    for e in es:
        if e.built:
            continue
        r = next(x for x in rows if x.id == e.row)
        if r.block in absent:
            continue
        mod = importlib.import_module(f"oxladder.blocks.{r.block}")
        offered = {b.name for b, _ in mod.benches(inputs)}
        assert r.bench not in offered, f"{r.id}: bench {r.bench} is built; measure it"
