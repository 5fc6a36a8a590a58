"""Simulation conditions: process corner, temperature, supply, Monte Carlo.

A condition has a readable name used everywhere (results.json, plots,
datasheet): ``tt_27C_1v8``, ``ss_125C_1v62``, ``ff_m40C_1v98``; Monte Carlo
sets are ``mc_tt_27C_1v8`` (device mismatch on the tt models, lib section
``tt_mm``) and ``mcp_27C_1v8`` (mismatch plus global process, section ``mc``
with MC_MM_SWITCH=1).
"""
from __future__ import annotations

from dataclasses import dataclass, replace

# MOS corners, then resistor/capacitor corners (tt devices, R and C skewed)
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
RESCAP_CORNERS = ("ll", "hh", "hl", "lh")
CORNERS = PROCESS_CORNERS + RESCAP_CORNERS
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.8, 1.98)
NOMINAL_VDD = 1.8
NOMINAL_TEMP = 27.0


class ConditionError(ValueError):
    pass


def _t(t: float) -> str:
    t = int(round(t))
    return f"m{-t}C" if t < 0 else f"{t}C"


def _v(v: float) -> str:
    s = f"{v:.2f}".rstrip("0")
    if s.endswith("."):
        s += "0"
    return s.replace(".", "v")


@dataclass(frozen=True)
class Condition:
    corner: str = "tt"
    temp: float = NOMINAL_TEMP
    vdd: float = NOMINAL_VDD
    mc: str = ""          # "" | "mm" (mismatch) | "mcp" (mismatch + process)
    seeds: int = 0        # Monte Carlo samples, seeds 1..seeds
    rescap: str = ""      # optional R/C corner override for a bench

    def __post_init__(self):
        if self.corner not in CORNERS:
            raise ConditionError(f"unknown corner '{self.corner}' (known: {' '.join(CORNERS)})")
        if self.mc not in ("", "mm", "mcp"):
            raise ConditionError(f"unknown Monte Carlo kind '{self.mc}'")

    @property
    def name(self) -> str:
        base = f"{_t(self.temp)}_{_v(self.vdd)}"
        if self.mc == "mm":
            return f"mc_{self.corner}_{base}"
        if self.mc == "mcp":
            return f"mcp_{base}"
        return f"{self.corner}_{base}"

    @property
    def lib_section(self) -> str:
        if self.mc == "mcp":
            return "mc"
        if self.mc == "mm":
            return f"{self.corner}_mm"
        return self.corner

    @property
    def is_mc(self) -> bool:
        return bool(self.mc)

    def with_(self, **kw) -> "Condition":
        return replace(self, **kw)


def parse_name(name: str) -> Condition:
    """Inverse of Condition.name for the non-MC names (used by the CLI)."""
    parts = name.split("_")
    if len(parts) != 3:
        raise ConditionError(f"bad condition name '{name}' (want e.g. ss_125C_1v62)")
    corner, t, v = parts
    t = -float(t[1:-1]) if t.startswith("m") else float(t[:-1])
    return Condition(corner, t, float(v.replace("v", ".")))


def typical() -> Condition:
    return Condition()


# The short form's (temperature, supply) points: typical, and the two extremes that bound
# speed and headroom (hot and low supply, cold and high supply)
SHORT_POINTS = ((NOMINAL_TEMP, NOMINAL_VDD), (125.0, 1.62), (-40.0, 1.98))


def short_form() -> list[Condition]:
    """Typical, slow at the hot low-supply extreme and fast at the cold high-supply one."""
    return [Condition(c, t, v) for c, (t, v) in zip(("tt", "ss", "ff"), SHORT_POINTS)]


def full_form(corners=PROCESS_CORNERS) -> list[Condition]:
    return [Condition(c, t, v) for c in corners for t in TEMPS for v in SUPPLIES]


def mc_set(seeds: int, kind: str = "mm") -> Condition:
    return Condition("tt", mc=kind, seeds=seeds)
