"""The unmet list: every (spec row, stage, condition) the design does not meet yet.

One committed file, ``oxladder/spec/unmet.yaml``.  Each entry names a spec row, a stage
(sch, pex or layout) and the conditions it covers (names, or shell-style patterns such as
``*_1v62``; ``*`` also covers a row whose bench did not run at all), with the value last
measured and the date and form of that run (a record: never shown as this run's value), the
limit and the brief's figure as the spec table gives them, why it fails and what would fix it.

The list is held to every run (``judge``):
  * a row that fails, errors or is missing in this run and is on no entry: the run fails
    (unlisted);
  * a row an entry covers that this run measured and passed: the run fails (stale: the entry
    must go);
  * an entry naming no spec row, or a limit or brief figure other than the spec table's: the
    list does not load.
Entries whose conditions this run did not plan (for instance the full form's, in ``make
test``'s short run) are shown as not run here and judged by the runs that plan them.
"""
from __future__ import annotations

import datetime
import fnmatch
import math
import textwrap
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import spec as specmod

UNMET_PATH = Path(__file__).parent / "spec" / "unmet.yaml"
STAGES = ("sch", "pex", "layout")
FORMS = ("short", "full")
KEYS = {"row", "stage", "conditions", "last", "why", "fix", "limit", "brief"}
LAST_KEYS = {"value", "at", "date", "form"}


class UnmetError(ValueError):
    """The list itself is wrong (unknown row, other limit than the table's, missing field)."""


@dataclass
class Entry:
    row: str
    stage: str
    conditions: list            # names or fnmatch patterns
    last: dict                  # {value: number or null, at: condition, date: YYYY-MM-DD, form}
    why: str
    fix: str
    limit: str
    brief: str

    def covers(self, row: str, stage: str, corner: str) -> bool:
        return row == self.row and stage == self.stage and \
            any(fnmatch.fnmatchcase(corner, p) for p in self.conditions)

    @property
    def where(self) -> str:
        return ", ".join(self.conditions)

    def last_text(self, unit: str = "") -> str:
        v = self.last.get("value")
        what = "not measured" if v is None else f"{v:.4g} {unit}".strip()
        at = f" at {self.last['at']}" if self.last.get("at") else ""
        return f"{what}{at} ({self.last['form']} form, {self.last['date']})"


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
    if not isinstance(data, dict) or not isinstance(data.get("entries"), list):
        raise UnmetError(f"unmet list {path}: want a mapping with a list 'entries' (it may be empty)")
    out, seen = [], set()
    for i, e in enumerate(data["entries"], 1):
        where = f"unmet list {path.name}, entry {i}"
        if not isinstance(e, dict):
            raise UnmetError(f"{where}: not a mapping")
        if set(e) != KEYS:
            raise UnmetError(f"{where}: keys must be {', '.join(sorted(KEYS))} "
                             f"(missing {sorted(KEYS - set(e))}, unknown {sorted(set(e) - KEYS)})")
        where = f"{where} ({e['row']})"
        r = by_id.get(e["row"])
        if r is None:
            raise UnmetError(f"{where}: names no spec row")
        if e["stage"] not in STAGES:
            raise UnmetError(f"{where}: stage must be one of {', '.join(STAGES)}, got {e['stage']!r}")
        own = ("layout",) if r.bench == "layout" else ("sch", "pex")
        if e["stage"] not in own:
            raise UnmetError(f"{where}: the row is judged at stage {' or '.join(own)}, not {e['stage']}")
        conds = e["conditions"]
        if not (isinstance(conds, list) and conds and all(isinstance(c, str) and c for c in conds)):
            raise UnmetError(f"{where}: conditions must be a non-empty list of names or patterns")
        if e["limit"] != r.limit_text():
            raise UnmetError(f"{where}: limit {e['limit']!r} is not the spec table's {r.limit_text()!r}")
        if e["brief"] != r.brief_text():
            raise UnmetError(f"{where}: brief figure {e['brief']!r} is not the spec table's {r.brief_text()!r}")
        last = e["last"]
        if not isinstance(last, dict) or set(last) != LAST_KEYS:
            raise UnmetError(f"{where}: last must hold {', '.join(sorted(LAST_KEYS))}")
        v = last["value"]
        if v is not None and not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise UnmetError(f"{where}: last value must be a number or null, got {v!r}")
        if last["form"] not in FORMS:
            raise UnmetError(f"{where}: last form must be one of {', '.join(FORMS)}")
        try:
            datetime.date.fromisoformat(str(last["date"]))
        except ValueError:
            raise UnmetError(f"{where}: last date must be YYYY-MM-DD, got {last['date']!r}")
        last = dict(last, date=str(last["date"]))
        for k in ("why", "fix"):
            if not isinstance(e[k], str) or len(e[k].split()) < 4:
                raise UnmetError(f"{where}: '{k}' must say it in words")
        for c in conds:
            key = (e["row"], e["stage"], c)
            if key in seen:
                raise UnmetError(f"{where}: condition {c} is listed twice")
            seen.add(key)
        out.append(Entry(e["row"], e["stage"], list(conds), last, e["why"].strip(), e["fix"].strip(),
                         e["limit"], e["brief"]))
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
    stale: list                 # (entry, check line) pairs: listed, measured and passed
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
        if l["verdict"] == "PASS":
            stale += [(e, l) for e in hits]
        elif not hits:
            not_listed.append(l)
    out = []
    for e in entries:
        ls = per_entry[id(e)]
        if not ls:
            this, state = "not run here", "not judged in this run"
        else:
            this = "; ".join(f"{_short(l)} @ {l['corner']}" for l in ls[:4]) + \
                   (f"; ... ({len(ls)} in all)" if len(ls) > 4 else "")
            state = "STALE: met in this run" if any(l["verdict"] == "PASS" for l in ls) else "still unmet"
        out.append(dict(entry=e, this_run=this, state=state))
    return Judgement(out, not_listed, stale, not not_listed and not stale)


def _short(line: dict) -> str:
    v = line["verdict"]
    if v in ("PASS", "FAIL"):
        return line["measured"].strip() + ("" if v == "FAIL" else " (pass)")
    return v.split(":")[0].lower()          # error / missing


def format_list(entries: list[Entry], judgement: Judgement | None = None, spec_rows=None) -> str:
    """The list as a table, with this run's values when a judgement is given; ends with the
    verdict line (or with 'unmet: none')."""
    spec_rows = spec_rows if spec_rows is not None else specmod.load()
    unit = {r.id: r.unit for r in spec_rows}
    out = []
    if entries:
        cols = ["#", "row", "stage", "conditions", "limit", "brief", "last measured"]
        if judgement:
            cols += ["this run", "state"]
        rows = []
        for i, e in enumerate(entries, 1):
            r = {"#": str(i), "row": e.row, "stage": e.stage, "conditions": e.where, "limit": e.limit,
                 "brief": e.brief, "last measured": e.last_text(unit.get(e.row, ""))}
            if judgement:
                j = judgement.lines[i - 1]
                r.update({"this run": j["this_run"], "state": j["state"]})
            rows.append(r)
        w = {c: min(60, max(len(c), *(len(r[c]) for r in rows))) for c in cols}
        cut = lambda s, n: s if len(s) <= n else s[:n - 3] + "..."
        out.append("  ".join(c.ljust(w[c]) for c in cols).rstrip())
        out.append("  ".join("-" * w[c] for c in cols))
        for r in rows:
            out.append("  ".join(cut(r[c], w[c]).ljust(w[c]) for c in cols).rstrip())
        out.append("")
        for i, e in enumerate(entries, 1):
            out += textwrap.wrap(f"{i}. why: {e.why}", 100, subsequent_indent="     ")
            out += textwrap.wrap(f"   fix: {e.fix}", 100, initial_indent="", subsequent_indent="     ")
    if judgement:
        for l in judgement.unlisted:
            out.append(f"UNLISTED: {l['row']} {l['stage']} @ {l['corner']}: {l['verdict']} "
                       f"({l['measured'].strip()}, limit {l['limit']})")
        for e, l in judgement.stale:
            out.append(f"STALE: {e.row} {e.stage} @ {l['corner']} passed in this run ({l['measured'].strip()}, "
                       f"limit {l['limit']}): take it off the list")
        if entries or not judgement.ok:
            n_here = sum(1 for j in judgement.lines if j["state"] != "not judged in this run")
            verdict = "holds" if judgement.ok else "FAILED"
            out.append(f"unmet list {verdict}: {len(entries)} entr{'y' if len(entries) == 1 else 'ies'} "
                       f"({n_here} judged in this run), {len(judgement.unlisted)} unlisted failure(s), "
                       f"{len(judgement.stale)} stale")
    elif entries:
        out.append(f"unmet: {len(entries)} entr{'y' if len(entries) == 1 else 'ies'}")
    if not entries and (judgement is None or judgement.ok):
        out.append("unmet: none")
    return "\n".join(out)
