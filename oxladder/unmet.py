"""The unmet list: every (spec row, stage, condition) the design does not meet yet, and every row
of the specification that is not built yet.

One committed file, ``oxladder/spec/unmet.yaml``, in two parts:

``entries`` -- rows that are built and measured but not met.  Each names a spec row, a stage
(sch, pex or layout) and the conditions it covers (names, or shell-style patterns such as
``*_1v62``; ``*`` also covers a row whose bench did not run at all), with the value last
measured and the date and form of that run (a record: never shown as this run's value), the
limit and the specification's figure as the spec table gives them, why it fails and what would
fix it.  An entry may also carry ``analysis`` and ``attempts`` (date, what was tried, the figure
it gave): with the analysis and three attempts it is *out of reach*, printed with its best
figure, and it is the only kind of row that may stand at a release.

``not_built`` -- groups of spec rows (a whole block of the next release, or named rows of a
built block) whose block or bench does not exist yet: what the group is, why it is not built and
what building it takes.  Every stage of each row is covered.

The list is held to every run (``judge``):
  * a row that fails, errors or is missing in this run and is on no entry: the run fails
    (unlisted);
  * a row an entry covers that this run measured and passed: the run fails (stale: the entry
    must go);
  * a not-built row that this run simulated (any verdict but "bench not run"): the run fails
    (stale: it is built now; list what it does not meet as an entry);
  * an entry naming no spec row, or a limit or specified figure other than the spec table's:
    the list does not load.
Entries whose conditions this run did not plan (for instance the full form's, in ``make
test``'s short run) are shown as not run here and judged by the runs that plan them.
"""
from __future__ import annotations

import datetime
import fnmatch
import math
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import spec as specmod

UNMET_PATH = Path(__file__).parent / "spec" / "unmet.yaml"
STAGES = ("sch", "pex", "layout")
FORMS = ("short", "full")
KEYS = {"row", "stage", "conditions", "last", "why", "fix", "limit", "specified"}
OPTIONAL_KEYS = {"attempts", "analysis"}
LAST_KEYS = {"value", "at", "date", "form"}
ATTEMPT_KEYS = {"date", "tried", "figure"}
NOT_BUILT_KEYS = {"what", "why", "takes"}      # plus exactly one of "block" or "rows"
OUT_OF_REACH_ATTEMPTS = 3
NOT_RUN = "MISSING: bench not run"             # results.check's verdict for a bench never offered


class UnmetError(ValueError):
    """The list itself is wrong (unknown row, other limit than the table's, missing field)."""


@dataclass
class Entry:
    row: str
    stage: str                  # sch | pex | layout; a not-built row: "sch+pex" or "layout"
    conditions: list            # names or fnmatch patterns
    last: dict                  # {value: number or null, at: condition, date: YYYY-MM-DD, form}
    why: str
    fix: str                    # what would fix it; for a not-built row, what building it takes
    limit: str
    specified: str
    built: bool = True
    attempts: list = field(default_factory=list)    # [{date, tried, figure}]
    analysis: str = ""
    what: str = ""              # a not-built row: the part it belongs to

    @property
    def stages(self) -> tuple:
        return tuple(self.stage.split("+"))

    def covers(self, row: str, stage: str, corner: str) -> bool:
        return row == self.row and stage in self.stages and \
            any(fnmatch.fnmatchcase(corner, p) for p in self.conditions)

    @property
    def out_of_reach(self) -> bool:
        """Shown out of reach by analysis and three recorded attempts (the only rows a release
        may carry)."""
        return self.built and bool(self.analysis) and len(self.attempts) >= OUT_OF_REACH_ATTEMPTS

    def best(self, spec_row) -> float | None:
        """The best figure on record (attempts and the last measured value), by margin."""
        vals = [a["figure"] for a in self.attempts]
        if self.last.get("value") is not None:
            vals.append(self.last["value"])
        return max(vals, key=spec_row.margin) if vals else None

    @property
    def where(self) -> str:
        return ", ".join(self.conditions)

    def last_text(self, unit: str = "") -> str:
        if not self.built:
            return "not built"
        v = self.last.get("value")
        what = "not measured" if v is None else f"{v:.4g} {unit}".strip()
        at = f" at {self.last['at']}" if self.last.get("at") else ""
        return f"{what}{at} ({self.last['form']} form, {self.last['date']})"


def _words(where: str, key: str, v) -> str:
    if not isinstance(v, str) or len(v.split()) < 4:
        raise UnmetError(f"{where}: '{key}' must say it in words")
    return " ".join(v.split())


def _date(where: str, what: str, v) -> str:
    try:
        datetime.date.fromisoformat(str(v))
    except ValueError:
        raise UnmetError(f"{where}: {what} must be YYYY-MM-DD, got {v!r}")
    return str(v)


def own_stages(r) -> tuple:
    return ("layout",) if r.bench == "layout" else ("sch", "pex")


def load(path: Path | None = None, spec_rows=None) -> list[Entry]:
    path = Path(path or UNMET_PATH)
    spec_rows = spec_rows if spec_rows is not None else specmod.load()
    by_id = {r.id: r for r in spec_rows}
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as e:
        raise UnmetError(f"cannot read the unmet list {path}: {e.strerror}")
    except yaml.YAMLError as e:
        raise UnmetError(f"unmet list {path} is not valid YAML: {str(e).splitlines()[0]}")
    if not isinstance(data, dict) or not isinstance(data.get("entries"), list) \
            or not isinstance(data.get("not_built", []), list) or set(data) - {"entries", "not_built"}:
        raise UnmetError(f"unmet list {path}: want a mapping with a list 'entries' and a list "
                         f"'not_built' (either may be empty)")
    out, seen = [], set()
    for i, e in enumerate(data["entries"], 1):
        out.append(_entry(e, f"unmet list {path.name}, entry {i}", by_id, seen))
    for i, g in enumerate(data.get("not_built") or [], 1):
        out += _not_built(g, f"unmet list {path.name}, not_built {i}", by_id, seen)
    return out


def _entry(e, where, by_id, seen) -> Entry:
    if not isinstance(e, dict):
        raise UnmetError(f"{where}: not a mapping")
    if not KEYS <= set(e) or set(e) - KEYS - OPTIONAL_KEYS:
        raise UnmetError(f"{where}: keys must be {', '.join(sorted(KEYS))}, optionally "
                         f"{', '.join(sorted(OPTIONAL_KEYS))} (missing {sorted(KEYS - set(e))}, "
                         f"unknown {sorted(set(e) - KEYS - OPTIONAL_KEYS)})")
    where = f"{where} ({e['row']})"
    r = by_id.get(e["row"])
    if r is None:
        raise UnmetError(f"{where}: names no spec row")
    if e["stage"] not in STAGES:
        raise UnmetError(f"{where}: stage must be one of {', '.join(STAGES)}, got {e['stage']!r}")
    if e["stage"] not in own_stages(r):
        raise UnmetError(f"{where}: the row is judged at stage {' or '.join(own_stages(r))}, not {e['stage']}")
    conds = e["conditions"]
    if not (isinstance(conds, list) and conds and all(isinstance(c, str) and c for c in conds)):
        raise UnmetError(f"{where}: conditions must be a non-empty list of names or patterns")
    if e["limit"] != r.limit_text():
        raise UnmetError(f"{where}: limit {e['limit']!r} is not the spec table's {r.limit_text()!r}")
    if e["specified"] != r.specified_text():
        raise UnmetError(f"{where}: specified figure {e['specified']!r} is not the spec table's "
                         f"{r.specified_text()!r}")
    last = e["last"]
    if not isinstance(last, dict) or set(last) != LAST_KEYS:
        raise UnmetError(f"{where}: last must hold {', '.join(sorted(LAST_KEYS))}")
    v = last["value"]
    if v is not None and not (isinstance(v, (int, float)) and math.isfinite(v)):
        raise UnmetError(f"{where}: last value must be a number or null, got {v!r}")
    if last["form"] not in FORMS:
        raise UnmetError(f"{where}: last form must be one of {', '.join(FORMS)}")
    last = dict(last, date=_date(where, "last date", last["date"]))
    why, fix = _words(where, "why", e["why"]), _words(where, "fix", e["fix"])
    attempts = e.get("attempts") or []
    if not isinstance(attempts, list):
        raise UnmetError(f"{where}: attempts must be a list of {{date, tried, figure}}")
    for k, a in enumerate(attempts, 1):
        if not isinstance(a, dict) or set(a) != ATTEMPT_KEYS:
            raise UnmetError(f"{where}: attempt {k} must hold {', '.join(sorted(ATTEMPT_KEYS))}")
        _date(where, f"attempt {k}'s date", a["date"])
        _words(where, f"attempt {k}'s tried", a["tried"])
        if not (isinstance(a["figure"], (int, float)) and math.isfinite(a["figure"])):
            raise UnmetError(f"{where}: attempt {k}'s figure must be the number it gave, got {a['figure']!r}")
    attempts = [dict(a, date=str(a["date"]), tried=" ".join(a["tried"].split())) for a in attempts]
    analysis = _words(where, "analysis", e["analysis"]) if "analysis" in e else ""
    for c in conds:
        key = (e["row"], e["stage"], c)
        if key in seen:
            raise UnmetError(f"{where}: condition {c} is listed twice")
        seen.add(key)
    return Entry(e["row"], e["stage"], list(conds), last, why, fix, e["limit"], e["specified"],
                 attempts=attempts, analysis=analysis)


def _not_built(g, where, by_id, seen) -> list[Entry]:
    if not isinstance(g, dict):
        raise UnmetError(f"{where}: not a mapping")
    which = {"block", "rows"} & set(g)
    if len(which) != 1 or set(g) - NOT_BUILT_KEYS - which or not NOT_BUILT_KEYS <= set(g):
        raise UnmetError(f"{where}: keys must be {', '.join(sorted(NOT_BUILT_KEYS))} and one of block, rows")
    if "block" in g:
        rows = [r for r in by_id.values() if r.block == g["block"]]
        if not rows:
            raise UnmetError(f"{where}: block {g['block']!r} has no spec row")
    else:
        if not (isinstance(g["rows"], list) and g["rows"]):
            raise UnmetError(f"{where}: rows must be a non-empty list of spec rows")
        missing = [x for x in g["rows"] if x not in by_id]
        if missing:
            raise UnmetError(f"{where}: {', '.join(map(str, missing))} names no spec row")
        rows = [by_id[x] for x in g["rows"]]
    what, why, takes = (_words(where, k, g[k]) for k in ("what", "why", "takes"))
    out = []
    for r in rows:
        for s in own_stages(r):
            if (r.id, s, "*") in seen or any(k[:2] == (r.id, s) for k in seen):
                raise UnmetError(f"{where}: {r.id} ({s}) is listed twice")
        seen.update((r.id, s, "*") for s in own_stages(r))
        out.append(Entry(r.id, "+".join(own_stages(r)), ["*"], {"value": None, "at": "", "date": "", "form": ""},
                         why, takes, r.limit_text(), r.specified_text(), built=False, what=what))
    return out


def unlisted(lines: list[dict], entries: list[Entry] | None = None) -> list[dict]:
    """The check lines (results.check) that are not a pass and on no entry of the list."""
    entries = load() if entries is None else entries
    return [l for l in lines if l["verdict"] != "PASS"
            and not any(e.covers(l["row"], l["stage"], l["corner"]) for e in entries)]


# ---------------------------------------------------------------------------
@dataclass
class Judgement:
    lines: list                 # per entry: dict(entry, this_run, state)
    unlisted: list              # check lines that are not PASS and on no entry
    stale: list                 # (entry, check line) pairs: listed, measured and passed (or built now)
    ok: bool


def judge(data: dict, entries: list[Entry], spec_rows=None, blocks=None) -> Judgement:
    """Hold one run's results against the list (see the module's docstring)."""
    from . import results
    spec_rows = spec_rows if spec_rows is not None else specmod.load()
    lines, _ = results.check(data, spec_rows, blocks=blocks)
    not_listed, stale = [], []
    per_entry = {id(e): [] for e in entries}
    for l in lines:
        hits = [e for e in entries if e.covers(l["row"], l["stage"], l["corner"])]
        for e in hits:
            per_entry[id(e)].append(l)
        stale += [(e, l) for e in hits if (l["verdict"] == "PASS" if e.built else l["verdict"] != NOT_RUN)]
        if l["verdict"] != "PASS" and not hits:
            not_listed.append(l)
    out = []
    for e in entries:
        ls = per_entry[id(e)]
        if not ls:
            this, state = "not run here", "not judged in this run"
        else:
            this = "; ".join(f"{_short(l)} @ {l['corner']}" for l in ls[:4]) + \
                   (f"; ... ({len(ls)} in all)" if len(ls) > 4 else "")
            if not e.built:
                state = "STALE: built now" if any(l["verdict"] != NOT_RUN for l in ls) else "not built"
            else:
                state = "STALE: met in this run" if any(l["verdict"] == "PASS" for l in ls) else "still unmet"
        out.append(dict(entry=e, this_run=this, state=state))
    return Judgement(out, not_listed, stale, not not_listed and not stale)


def _short(line: dict) -> str:
    v = line["verdict"]
    if v in ("PASS", "FAIL"):
        return line["measured"].strip() + ("" if v == "FAIL" else " (pass)")
    return v.split(":")[0].lower()          # error / missing


def counts(entries: list[Entry]) -> dict:
    unmet = [e for e in entries if e.built]
    return {"not_met": len(unmet), "out_of_reach": sum(e.out_of_reach for e in unmet),
            "not_built": len(entries) - len(unmet)}


def count_line(entries: list[Entry]) -> str:
    c = counts(entries)
    return (f"unmet: {c['not_met']} not met ({c['out_of_reach']} out of reach), "
            f"{c['not_built']} not built")


def _table(cols: list, rows: list[dict]) -> list[str]:
    w = {c: min(60, max(len(c), *(len(r[c]) for r in rows))) for c in cols}
    cut = lambda s, n: s if len(s) <= n else s[:n - 3] + "..."
    out = ["  ".join(c.ljust(w[c]) for c in cols).rstrip(), "  ".join("-" * w[c] for c in cols)]
    for r in rows:
        out.append("  ".join(cut(r[c], w[c]).ljust(w[c]) for c in cols).rstrip())
    return out


def format_list(entries: list[Entry], judgement: Judgement | None = None, spec_rows=None) -> str:
    """The list as two tables, the rows not met then the rows not built (each with its count),
    with this run's values when a judgement is given; ends with the verdict line (or with
    'unmet: none')."""
    spec_rows = spec_rows if spec_rows is not None else specmod.load()
    by_id = {r.id: r for r in spec_rows}
    unit = {r.id: r.unit for r in spec_rows}
    # judgement.lines is in the order of the entries it judged
    state = dict(enumerate(judgement.lines, 1)) if judgement else {}
    met_not = [(i, e) for i, e in enumerate(entries, 1) if e.built]
    not_built = [(i, e) for i, e in enumerate(entries, 1) if not e.built]
    out = []
    if met_not:
        n_oor = sum(e.out_of_reach for _, e in met_not)
        out.append(f"not met: {len(met_not)}" + (f" ({n_oor} out of reach)" if n_oor else ""))
        cols = ["#", "row", "stage", "conditions", "limit", "specified", "last measured"]
        if judgement:
            cols += ["this run", "state"]
        rows = []
        for i, e in met_not:
            last = e.last_text(unit.get(e.row, ""))
            if e.out_of_reach and e.row in by_id:
                last = f"out of reach, best {e.best(by_id[e.row]):.4g} {unit[e.row]}; " + last
            r = {"#": str(i), "row": e.row, "stage": e.stage, "conditions": e.where, "limit": e.limit,
                 "specified": e.specified, "last measured": last}
            if judgement:
                r.update({"this run": state[i]["this_run"], "state": state[i]["state"]})
            rows.append(r)
        out += _table(cols, rows) + [""]
        for i, e in met_not:
            out += textwrap.wrap(f"{i}. why: {e.why}", 100, subsequent_indent="     ")
            out += textwrap.wrap(f"   fix: {e.fix}", 100, subsequent_indent="     ")
            if e.analysis:
                out += textwrap.wrap(f"   analysis: {e.analysis}", 100, subsequent_indent="     ")
            for k, a in enumerate(e.attempts, 1):
                out += textwrap.wrap(f"   attempt {k} ({a['date']}): {a['tried']} -> {a['figure']:.4g} "
                                     f"{unit.get(e.row, '')}", 100, subsequent_indent="     ")
    if not_built:
        out += ([""] if out else []) + [f"not built: {len(not_built)}"]
        cols = ["#", "row", "stage", "limit", "specified", "part"]
        if judgement:
            cols += ["state"]
        rows = []
        for i, e in not_built:
            r = {"#": str(i), "row": e.row, "stage": e.stage, "limit": e.limit, "specified": e.specified,
                 "part": e.what}
            if judgement:
                r["state"] = state[i]["state"]
            rows.append(r)
        out += _table(cols, rows) + [""]
        parts = []
        for _, e in not_built:
            if (e.what, e.why, e.fix) not in parts:
                parts.append((e.what, e.why, e.fix))
        for what, why, takes in parts:
            out += textwrap.wrap(f"- {what}: {why}", 100, subsequent_indent="  ")
            out += textwrap.wrap(f"  building it takes: {takes}", 100, subsequent_indent="  ")
    if judgement:
        for l in judgement.unlisted:
            out.append(f"UNLISTED: {l['row']} {l['stage']} @ {l['corner']}: {l['verdict']} "
                       f"({l['measured'].strip()}, limit {l['limit']})")
        for e, l in judgement.stale:
            if e.built:
                out.append(f"STALE: {e.row} {e.stage} @ {l['corner']} passed in this run ({l['measured'].strip()}, "
                           f"limit {l['limit']}): take it off the list")
            else:
                out.append(f"STALE: {e.row} {l['stage']} @ {l['corner']} is listed as not built but this run "
                           f"simulated it ({l['verdict']}): list what it does not meet as an entry")
        if entries or not judgement.ok:
            n_here = sum(1 for j in judgement.lines if j["state"] != "not judged in this run")
            verdict = "holds" if judgement.ok else "FAILED"
            out.append(f"unmet list {verdict}: {len(met_not)} not met and {len(not_built)} not built "
                       f"({n_here} judged in this run), {len(judgement.unlisted)} unlisted failure(s), "
                       f"{len(judgement.stale)} stale")
    if entries:
        out.append(count_line(entries))
    elif judgement is None or judgement.ok:
        out.append("unmet: none")
    return "\n".join(out)
