"""The spec table (spec.yaml) and how a measured value is held against it."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import yaml

SPEC_PATH = Path(__file__).with_name("spec.yaml")


@dataclass
class SpecRow:
    id: str
    block: str
    bench: str
    measure: str
    unit: str
    limit: dict
    specified: dict | None     # the specification's figure (words and bound); None: a designer row
    where: str = "corners"
    mc: bool = False
    stat: str = "worst"
    release: str = "first"     # first | next (the specification, "Next release")

    @property
    def parameter(self) -> str:
        return self.id.split(".", 1)[1]

    def limit_text(self) -> str:
        return bound_text(self.limit, self.unit)

    def specified_text(self) -> str:
        return self.specified["text"] if self.specified else "-"

    def passes(self, value: float) -> bool:
        return within(self.limit, value)

    def margin(self, value: float) -> float:
        """Distance to the nearest bound, positive inside (in the row's unit)."""
        lim, ms = self.limit, []
        if "min" in lim:
            ms.append(value - lim["min"])
        if "max" in lim:
            ms.append(lim["max"] - value)
        if "abs_max" in lim:
            ms.append(lim["abs_max"] - abs(value))
        return min(ms)


def within(lim: dict, v: float) -> bool:
    if v is None or not math.isfinite(v):
        return False
    ok = True
    if "min" in lim:
        ok &= v >= lim["min"]
    if "max" in lim:
        ok &= v <= lim["max"]
    if "abs_max" in lim:
        ok &= abs(v) <= lim["abs_max"]
    return bool(ok)


def bound_text(lim: dict, unit: str) -> str:
    parts = []
    if "min" in lim and "max" in lim:
        return f"{lim['min']:g}..{lim['max']:g} {unit}"
    if "min" in lim:
        parts.append(f">= {lim['min']:g}")
    if "max" in lim:
        parts.append(f"<= {lim['max']:g}")
    if "abs_max" in lim:
        parts.append(f"within ±{lim['abs_max']:g}")
    return " ".join(parts) + f" {unit}"


class SpecError(ValueError):
    pass


BOUNDS = {"min", "max", "abs_max"}
WHERE = ("corners", "typical", "mc")
STATS = ("worst", "mean_3sigma")
RELEASES = ("first", "next")


def load(path: Path | None = None) -> list[SpecRow]:
    """The table, refused whole when a row is malformed.  A limit never changes: a row the
    specification sets carries its figure as its limit, exactly; a designer row (no specified
    figure) carries the limit docs/limits.md set (tests/test_specification.py holds both)."""
    data = yaml.safe_load(Path(path or SPEC_PATH).read_text())
    rows, seen = [], set()
    for r in data["rows"]:
        try:
            row = SpecRow(**r)
        except TypeError as e:
            raise SpecError(f"spec row {r.get('id', '?')}: {e}")
        if row.id in seen:
            raise SpecError(f"spec row {row.id} twice")
        seen.add(row.id)
        if not row.limit or not set(row.limit) <= BOUNDS:
            raise SpecError(f"spec row {row.id}: bad limit {row.limit}")
        if row.where not in WHERE or row.stat not in STATS or row.release not in RELEASES:
            raise SpecError(f"spec row {row.id}: where/stat/release must be one of "
                            f"{WHERE} / {STATS} / {RELEASES}")
        if row.specified is not None:
            if not isinstance(row.specified, dict) or not str(row.specified.get("text", "")).strip():
                raise SpecError(f"spec row {row.id}: the specified figure needs its words (text)")
            bound = {k: v for k, v in row.specified.items() if k != "text"}
            if not bound or not set(bound) <= BOUNDS:
                raise SpecError(f"spec row {row.id}: bad specified bound {bound}")
            if bound != row.limit:
                raise SpecError(f"spec row {row.id}: limit {row.limit} differs from the specification's "
                                f"figure {bound} ({row.specified['text']!r}); a limit never changes")
        rows.append(row)
    return rows


def mc_stat(values: list, stat: str) -> tuple[float, dict]:
    """Reduce Monte Carlo samples to the value judged, with the summary."""
    n = len(values)
    mean = sum(values) / n
    sd = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1)) if n > 1 else 0.0
    info = {"n": n, "mean": mean, "sigma": sd, "min": min(values), "max": max(values)}
    if stat == "mean_3sigma":
        return abs(mean) + 3 * sd, info
    return None, info  # 'worst': judged sample by sample by the caller
