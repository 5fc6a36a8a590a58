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
    brief: dict | None
    where: str = "corners"
    mc: bool = False
    stat: str = "worst"
    revised: bool = False
    reason: str = ""

    @property
    def parameter(self) -> str:
        return self.id.split(".", 1)[1]

    def limit_text(self) -> str:
        return bound_text(self.limit, self.unit)

    def brief_text(self) -> str:
        return self.brief["text"] if self.brief else "-"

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


def load(path: Path | None = None) -> list[SpecRow]:
    data = yaml.safe_load(Path(path or SPEC_PATH).read_text())
    rows, seen = [], set()
    for r in data["rows"]:
        row = SpecRow(**r)
        if row.id in seen:
            raise SpecError(f"spec row {row.id} twice")
        seen.add(row.id)
        if not row.limit or not set(row.limit) <= {"min", "max", "abs_max"}:
            raise SpecError(f"spec row {row.id}: bad limit {row.limit}")
        if row.revised and not row.reason:
            raise SpecError(f"spec row {row.id}: revised limit without a reason")
        if row.brief and not row.revised:
            b = {k: v for k, v in row.brief.items() if k != "text"}
            if b != row.limit:
                raise SpecError(f"spec row {row.id}: limit differs from the brief but is not marked revised")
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
