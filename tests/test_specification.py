"""The spec table held to the specification's own words, and to docs/limits.md.

* Every figure the specification gives (tests/cases/specification_phrases.yaml names the phrase
  word for word) is found in the specification (tests/fixtures/specification.md, a copy made by
  command), its number is read out of the phrase itself, and every row that carries it has that
  figure as its limit; every row with a specified figure is named by some phrase.
* Every row of the table stands in one line of docs/limits.md's tables with the same limit and
  the same judgement (every condition, typical, worst of MC, |mean| + 3 sigma of MC); the words
  in its "the specification" column are the specification's.
* The conditions the specification names (-40 and 125 C, 40 seeds, a typical and at least two
  extreme corners in CI, a short fixed-seed Monte Carlo, 2 pF, 8 bits, 1.8 V) and those the
  project set (docs/limits.md, "Conditions and settings") are the code's.
Each check is shown to fail on a copy with one figure loosened.
"""
import re
from pathlib import Path

import pytest
import yaml

from oxladder import conditions as C
from oxladder import spec as specmod
from oxladder.config import make_inputs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURE = ROOT / "tests" / "fixtures" / "specification.md"
PHRASES = CASES / "specification_phrases.yaml"
LIMITS_DOC = ROOT / "docs" / "limits.md"
CI_CONFIG = CASES / "ci_short.yaml"

NUMBER = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?(?![\w.])")
NUMBER_WORDS = {"zero": 0.0, "two": 2.0, "no property errors": 0.0}
# the words that make a figure a bound of each kind
KIND_WORDS = {"min": ("at least",), "max": ("no more than", "within"), "abs_max": ("within",),
              "centre": ("near ", " at "), "zero": ("zero", "no "), "confirmed": ("confirms",)}
JUDGED = {("corners", "worst"): "every condition", ("typical", "worst"): "typical",
          ("mc", "worst"): "worst of MC", ("mc", "mean_3sigma"): "|mean| + 3 sigma of MC"}


def words(text: str) -> str:
    return " ".join(text.split())


def figures_in(phrase: str) -> list:
    out = [float(x) for x in NUMBER.findall(phrase)]
    return out + [v for w, v in NUMBER_WORDS.items() if re.search(rf"\b{w}\b", phrase)]


def phrases():
    return yaml.safe_load(PHRASES.read_text())


# ---------------------------------------------------------------------------
def phrase_problems(spec_rows, text: str, ph: dict) -> list[str]:
    """What in the table (or in the phrase map) does not hold to the specification's words."""
    by_id = {r.id: r for r in spec_rows}
    text = words(text)
    out, named = [], set()
    for p in ph["phrases"]:
        phrase, kind, fig = words(p["phrase"]), p["kind"], float(p["figure"])
        if phrase not in text:
            out.append(f"{phrase!r} is not in the specification")
        if kind != "confirmed" and fig not in figures_in(phrase):
            out.append(f"{phrase!r} does not give the figure {fig:g}")
        if not any(w in f" {phrase} " for w in KIND_WORDS[kind]):
            out.append(f"{phrase!r} is not a bound of kind {kind}")
        for rid in p["rows"]:
            named.add(rid)
            r = by_id.get(rid)
            if r is None:
                out.append(f"{rid}: no such row in the spec table ({phrase!r})")
                continue
            if r.unit != p["unit"]:
                out.append(f"{rid}: unit {r.unit} is not the specification's {p['unit']}")
            lim = r.limit
            if kind in ("min", "max", "abs_max"):
                ok = lim == {kind: fig}
            elif kind == "zero":
                ok = lim == {"max": 0}
            elif kind == "confirmed":
                ok = lim == {"min": 1} and r.unit == "bool"
            else:   # centre: a window with the figure in its middle
                ok = set(lim) == {"min", "max"} and lim["min"] < fig < lim["max"] \
                    and abs((lim["min"] + lim["max"]) / 2 - fig) <= 1e-9 * max(1.0, abs(fig))
            if not ok:
                out.append(f"{rid}: limit {r.limit_text()} does not hold the specification's "
                           f"{phrase!r} ({kind} {fig:g} {p['unit']})")
    for r in spec_rows:
        if r.specified is not None and r.id not in named:
            out.append(f"{r.id}: a specified figure ({r.specified_text()!r}) that no phrase of the "
                       f"specification gives")
    return out


def test_the_fixture_is_the_specification():
    """The copy is the specification: its title and the sections it is cited by."""
    text = FIXTURE.read_text()
    assert text.startswith("# oxladder specification: a quiet differential stimulus source on SKY130")
    for section in ("Inputs:", "Invariants", "The parts, in build order", "Benches:", "Proof:",
                    "Next release:", "CI must run this check", "Out of scope:"):
        assert section in text, section


def test_the_table_holds_the_specifications_figures():
    problems = phrase_problems(specmod.load(), FIXTURE.read_text(), phrases())
    assert not problems, "\n".join(problems)


def test_every_phrase_names_rows_and_every_row_kind_is_used():
    ph = phrases()
    assert {p["kind"] for p in ph["phrases"]} == set(KIND_WORDS)
    assert all(p["rows"] for p in ph["phrases"])


def loosened_spec(tmp_path, row, old, new) -> list:
    """The project's spec table with one row's text changed (limit and figure alike)."""
    text = specmod.SPEC_PATH.read_text()
    i = text.index(f"{{id: {row},")
    j = text.index("  - {id:", i + 1) if "  - {id:" in text[i + 1:] else len(text)
    chunk = text[i:j]
    assert old in chunk, (row, old)
    p = tmp_path / "spec.yaml"
    p.write_text(text[:i] + chunk.replace(old, new) + text[j:])
    return specmod.load(p)


@pytest.mark.parametrize("row,old,new", [
    ("opamp.ugb", "min: 50", "min: 40"),                # the specification's example: UGB 50 -> 40 MHz
    ("opamp.power", "max: 1.8", "max: 1.802"),          # a max just past
    ("dac.inl", "abs_max: 0.5", "abs_max: 0.5005"),     # a symmetric bound just past
    ("bandgap.vref", "max: 1.3", "max: 1.3013"),        # a window's end just past: the figure leaves the middle
    ("bandgap.vref", "min: 1.1", "min: 1.0989"),        # the other end
    ("opamp.i_stage2", "min: 216", "min: 215.78"),
    ("top.area", "max: 0.15", "max: 1.0"),
    ("bias.opamp_ugb", "min: 50", "min: 49.95"),        # a designer row that borrows the figure
    ("opamp33.phase_margin", "min: 60", "min: 59.94"),  # a next-release row
    ("opamp.lvs", "max: 0", "max: 1"),
])
def test_a_loosened_figure_fails(tmp_path, row, old, new):
    rows = loosened_spec(tmp_path, row, old, new)
    problems = phrase_problems(rows, FIXTURE.read_text(), phrases())
    assert any(p.startswith(f"{row}:") for p in problems), problems


def test_a_loosened_specification_text_fails():
    text = FIXTURE.read_text().replace("unity-gain bandwidth at least 50 MHz", "unity-gain bandwidth at least 40 MHz")
    problems = phrase_problems(specmod.load(), text, phrases())
    assert any("unity-gain bandwidth at least 50 MHz into 2 pF" in p and "not in the specification" in p
               for p in problems), problems


def test_a_phrase_map_that_lies_fails():
    ph = phrases()
    ugb = next(p for p in ph["phrases"] if p["rows"][0] == "opamp.ugb")
    ugb["figure"] = 40
    problems = phrase_problems(specmod.load(), FIXTURE.read_text(), ph)
    assert any("does not give the figure 40" in p for p in problems), problems


def test_a_specified_row_no_phrase_gives_fails(tmp_path):
    rows = loosened_spec(tmp_path, "opamp.gain_margin", "specified: null",
                         'specified: {text: ">= 10 dB", min: 10}')
    problems = phrase_problems(rows, FIXTURE.read_text(), phrases())
    assert any(p.startswith("opamp.gain_margin: a specified figure") for p in problems), problems


# ---------------------------------------------------------------------------
def split_cells(line: str) -> list[str]:
    cells = re.split(r"(?<!\\)\|", line.strip())[1:-1]
    return [c.strip().replace("\\|", "|") for c in cells]


def doc_rows(doc: str) -> tuple[dict, list]:
    """{row id: [(limit, judged, specification words)]} from every table of docs/limits.md whose
    first column is `row`."""
    found, heads = {}, None
    for line in doc.splitlines():
        if not line.startswith("|"):
            heads = None
            continue
        cells = split_cells(line)
        if heads is None:
            heads = cells
            continue
        if set("".join(cells)) <= set("-: ") or heads[0] != "row":
            continue
        rec = dict(zip(heads, cells))
        for rid in re.findall(r"`([a-z0-9_]+\.[a-z0-9_]+)`", rec["row"]):
            found.setdefault(rid, []).append((rec.get("limit"), rec.get("judged"), rec.get("the specification")))
    return found, heads


def doc_problems(spec_rows, doc: str, text: str) -> list[str]:
    found, _ = doc_rows(doc)
    text = words(text)
    out = []
    ids = {r.id for r in spec_rows}
    for rid in sorted(set(found) - ids):
        out.append(f"{rid}: in docs/limits.md but not in the spec table")
    for r in spec_rows:
        recs = found.get(r.id, [])
        if len(recs) != 1:
            out.append(f"{r.id}: stands in {len(recs)} lines of docs/limits.md's tables (want 1)")
            continue
        limit, judged, specified = recs[0]
        if limit != r.limit_text():
            out.append(f"{r.id}: limit {r.limit_text()} in the table, {limit} in docs/limits.md")
        want = JUDGED[(r.where, r.stat if r.mc else "worst")]
        if judged != want:
            out.append(f"{r.id}: judged {want!r} in the table, {judged!r} in docs/limits.md")
        if specified is not None and specified not in ("", "-"):
            for part in specified.split("..."):
                if words(part) and words(part) not in text:
                    out.append(f"{r.id}: {part.strip()!r} is not the specification's words")
        if r.specified is not None and specified in (None, "", "-"):
            out.append(f"{r.id}: a specified figure, but docs/limits.md gives none of the specification's words")
    return out


def test_every_limit_is_the_one_docs_limits_set():
    problems = doc_problems(specmod.load(), LIMITS_DOC.read_text(), FIXTURE.read_text())
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("row,old,new", [
    ("opamp.gain_margin", "min: 10", "min: 0"),          # a designer row eased: 10 -> 0 dB
    ("opamp.gain_margin", "min: 10", "min: 9.99"),       # just past
    ("bandgap.power", "max: 180", "max: 180.2"),
    ("opamp.vocm_error", "abs_max: 20", "abs_max: 20.02"),
    ("opamp.offset_mc", "stat: mean_3sigma", "stat: worst"),   # judged otherwise
    ("bandgap_trim.trim_step", "max: 2", "max: 2.002"),
])
def test_a_designer_limit_moved_fails(tmp_path, row, old, new):
    rows = loosened_spec(tmp_path, row, old, new)
    problems = doc_problems(rows, LIMITS_DOC.read_text(), FIXTURE.read_text())
    assert any(p.startswith(f"{row}:") for p in problems), problems


def test_a_limit_moved_in_the_document_fails():
    doc = LIMITS_DOC.read_text()
    old = "| `opamp.gain_margin` | >= 10 dB |"
    assert old in doc
    problems = doc_problems(specmod.load(), doc.replace(old, "| `opamp.gain_margin` | >= 0 dB |"), FIXTURE.read_text())
    assert any(p.startswith("opamp.gain_margin: limit") for p in problems), problems
    # a row left out of the document, or standing twice
    problems = doc_problems(specmod.load(), doc.replace(old, "| `opamp.gain_margln` | >= 10 dB |"), FIXTURE.read_text())
    assert any(p.startswith("opamp.gain_margin: stands in 0 lines") for p in problems), problems


# ---------------------------------------------------------------------------
def settings() -> dict:
    """docs/limits.md's "Conditions and settings" table: {setting: value}."""
    doc = LIMITS_DOC.read_text()
    sec = doc[doc.index("## Conditions and settings"):]
    out = {}
    for line in sec.splitlines():
        if line.startswith("| ") and not line.startswith("| setting") and not line.startswith("|---"):
            cells = split_cells(line)
            out[cells[0]] = cells[1]
    return out


def nums(s: str) -> list:
    return [float(x) for x in NUMBER.findall(s)]


def test_the_specifications_conditions():
    c = phrases()["conditions"]
    text = words(FIXTURE.read_text())
    for k, v in c.items():
        assert words(v["phrase"]) in text, k
        for f in v.get("figures", [v["figure"]] if "figure" in v else []):
            assert float(f) in figures_in(v["phrase"]), (k, f)
    # -40 and 125 C: the extremes of every full-form sweep
    lo, hi = c["temperatures"]["figures"]
    assert min(C.TEMPS) == lo and max(C.TEMPS) == hi
    assert {x.temp for x in make_inputs(None, form="full").conditions()} >= {lo, hi}
    # 40 fixed seeds in the full form, on every row the phrase holds (every sample judged)
    assert make_inputs(None, form="full").seeds == c["monte_carlo_seeds"]["figure"]
    by_id = {r.id: r for r in specmod.load()}
    for rid in c["monte_carlo_seeds"]["rows"]:
        assert by_id[rid].mc and by_id[rid].where == "mc" and by_id[rid].stat == "worst", rid
    # 2 pF, 8 bits, 1.8 V
    assert make_inputs(None).load_pf == c["load"]["figure"]
    assert make_inputs(None).resolution == c["resolution"]["figure"]
    assert C.NOMINAL_VDD == c["supply"]["figure"] and C.typical().vdd == c["supply"]["figure"]


def extremes(conds) -> list:
    """Conditions away from typical in process and in temperature or supply."""
    t = C.typical()
    return [x for x in conds if not x.is_mc and x.corner != t.corner and (x.temp != t.temp or x.vdd != t.vdd)]


def ci_problems(inputs, blocks) -> list[str]:
    out = []
    need = phrases()["conditions"]["ci_corners"]["figure"]
    for b in blocks:
        conds = inputs.block_conditions(b, inputs.conditions())
        if C.typical().name not in {x.name for x in conds}:
            out.append(f"{b}: its schematic benches in CI do not run at typical")
        if len(extremes(conds)) < need:
            out.append(f"{b}: its schematic benches in CI run at {len(extremes(conds))} extreme corner(s), want {need}")
    if inputs.form != "short" or not (2 <= inputs.seeds < make_inputs(None, form="full").seeds):
        out.append(f"CI's Monte Carlo is not a short fixed-seed set ({inputs.seeds} seeds)")
    return out


def test_ci_runs_typical_and_two_extreme_corners_and_a_short_monte_carlo():
    from oxladder import flow
    inputs = make_inputs(str(CI_CONFIG))
    problems = ci_problems(inputs, flow.available_blocks())
    assert not problems, "\n".join(problems)


def test_a_ci_plan_at_typical_only_fails(tmp_path):
    p = tmp_path / "ci.yaml"
    data = yaml.safe_load(CI_CONFIG.read_text())
    data["plan"]["dac"] = dict(data["plan"].get("dac") or {}, conditions=["tt_27C_1v8", "ss_125C_1v62"])
    p.write_text(yaml.safe_dump(data))
    assert ci_problems(make_inputs(str(p)), ["opamp", "dac"]) == \
        ["dac: its schematic benches in CI run at 1 extreme corner(s), want 2"]
    # one seed is no statistic (just under the 2 a sigma needs), and 40 is no longer short
    for seeds, want in ((1, False), (2, True), (39, True), (40, False)):
        data["mc_seeds"] = seeds
        data["plan"]["dac"]["conditions"] = ["tt_27C_1v8", "ss_125C_1v62", "ff_m40C_1v98"]
        p.write_text(yaml.safe_dump(data))
        assert (not ci_problems(make_inputs(str(p)), ["opamp", "dac"])) == want, seeds


def test_the_conditions_the_project_set():
    s = settings()
    assert nums(s["temperatures"]) == list(C.TEMPS)
    assert nums(s["supplies"])[:3] == list(C.SUPPLIES)
    assert re.findall(r"\b[a-z]{2}\b", s["MOS corners"]) == list(C.PROCESS_CORNERS)
    assert re.findall(r"\b[a-z]{2}\b", s["resistor and capacitor corners"]) == list(C.RESCAP_CORNERS)

    def cond(txt):
        corner = re.findall(r"\b[a-z]{2}\b", txt)[0]
        t, v = nums(txt)[:2]
        return C.Condition(corner, t, v).name
    assert cond(s["typical"]) == C.typical().name
    assert [cond(x) for x in s["short form"].split(";")] == [x.name for x in C.short_form()]
    assert nums(s["Monte Carlo seeds, full form"])[0] == make_inputs(None, form="full").seeds == 40
    assert nums(s["Monte Carlo seeds, short form"])[0] == make_inputs(None).seeds
    assert make_inputs(None).seeds == yaml.safe_load(CI_CONFIG.read_text())["mc_seeds"]


def test_the_extraction_settings_the_project_set():
    import inspect
    from oxladder.blocks.top import signoff as top_signoff
    from oxladder.signoff import pex
    s = settings()
    tol, cth = nums(s["extraction"])[-2:]
    assert "flattened R+C" in s["extraction"]
    assert (tol, cth) == (pex.EXTRESIST_TOLERANCE, pex.CTHRESH_FF)
    sig = inspect.signature(pex.extract_pex).parameters
    assert sig["tolerance"].default == pex.EXTRESIST_TOLERANCE and sig["resistance"].default is True
    assert nums(s["extraction of the whole chain"]) == [top_signoff.R_MIN]


def test_memories_are_settled_in_one_line():
    doc = words(LIMITS_DOC.read_text())
    assert "the specification's write-and-read pattern test is for memories, and this chain has none" in doc
