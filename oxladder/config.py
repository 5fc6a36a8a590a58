"""User inputs: resolution, full-scale differential swing, load, corners.

Everything is validated before anything under build/ is touched, so bad
input leaves earlier results as they were.
"""
from __future__ import annotations

from dataclasses import dataclass, field, asdict
from pathlib import Path

import yaml

from .conditions import CORNERS, PROCESS_CORNERS, SHORT_POINTS, Condition, ConditionError, full_form, short_form

# blocks a run plan may name (the flow's build order; oxladder/flow.py lists the same)
PLAN_BLOCKS = ("opamp", "bandgap", "bias", "dac", "top")
PLAN_KEYS = ("conditions", "pex", "pex_conditions")

NOMINAL_VDD = 1.8
VOCM = 0.9
# Each single-ended output must keep one saturated CS device (Vdsat ~0.2 V)
# between it and either rail: |swing_diff_pp| / 4 <= min(VOCM, VDD-VOCM) - 0.2
HEADROOM = 0.2
MAX_SWING_VPP = 4 * (min(VOCM, NOMINAL_VDD - VOCM) - HEADROOM)


class InputError(ValueError):
    """Bad user input: reported as one line, exit code 2."""


@dataclass
class Inputs:
    resolution: int = 8
    swing_vpp: float = 2.0          # full-scale differential swing, V peak-to-peak
    load_pf: float = 2.0            # per output
    corners: list = field(default_factory=list)   # [] = the form's default
    form: str = "short"             # short | full
    mc_seeds: int = 0               # 0 = the form's default (8 short, 40 full)
    # per block, what this run narrows (`make test` runs tests/cases/ci_short.yaml):
    #   conditions:     the corner conditions its schematic benches run at (default: the form's)
    #   pex:            "all" (default), "none", or the bench names re-run on its extraction
    #   pex_conditions: the conditions of those re-runs (default: the bench's)
    plan: dict = field(default_factory=dict)

    def validate(self) -> "Inputs":
        if not isinstance(self.resolution, int) or isinstance(self.resolution, bool):
            raise InputError(f"resolution must be an integer, got {self.resolution!r}")
        if not 2 <= self.resolution <= 12:
            raise InputError(f"resolution {self.resolution} out of range: 2 to 12 bits")
        if not isinstance(self.swing_vpp, (int, float)) or self.swing_vpp <= 0:
            raise InputError(f"swing must be a positive number of volts, got {self.swing_vpp!r}")
        if self.swing_vpp > MAX_SWING_VPP + 1e-9:
            raise InputError(f"swing {self.swing_vpp:g} Vpp is above what a {NOMINAL_VDD} V supply allows "
                             f"(max {MAX_SWING_VPP:g} Vpp differential at {VOCM} V common mode)")
        if not isinstance(self.load_pf, (int, float)) or self.load_pf <= 0:
            raise InputError(f"load must be above 0 pF, got {self.load_pf!r}")
        if self.form not in ("short", "full"):
            raise InputError(f"form must be 'short' or 'full', got {self.form!r}")
        if not isinstance(self.corners, list):
            raise InputError(f"corners must be a list of corner names, got {self.corners!r}")
        for c in self.corners:
            if c not in CORNERS:
                raise InputError(f"unknown corner '{c}' (known: {' '.join(CORNERS)})")
        if len(set(self.corners)) != len(self.corners):
            raise InputError(f"corners named twice: {' '.join(self.corners)}")
        if not isinstance(self.mc_seeds, int) or self.mc_seeds < 0:
            raise InputError(f"mc_seeds must be a non-negative integer, got {self.mc_seeds!r}")
        self._validate_plan()
        return self

    def _validate_plan(self):
        if not isinstance(self.plan, dict):
            raise InputError(f"plan must be a mapping of block to settings, got {self.plan!r}")
        names = {c.name for c in self.conditions()}
        for block, p in self.plan.items():
            if block not in PLAN_BLOCKS:
                raise InputError(f"plan: unknown block '{block}' (known: {' '.join(PLAN_BLOCKS)})")
            if not isinstance(p, dict) or set(p) - set(PLAN_KEYS):
                raise InputError(f"plan: {block} takes only {', '.join(PLAN_KEYS)}, got {p!r}")
            for key in ("conditions", "pex_conditions"):
                if key in p:
                    bad = [c for c in (p[key] or []) if c not in names] if isinstance(p[key], list) else [p[key]]
                    if bad:
                        raise InputError(f"plan: {block} {key} {bad} not among this run's conditions "
                                         f"({' '.join(sorted(names))})")
            pex = p.get("pex", "all")
            if not (pex in ("all", "none") or isinstance(pex, list) and all(isinstance(b, str) for b in pex)):
                raise InputError(f"plan: {block} pex must be all, none or a list of bench names, got {pex!r}")

    def block_conditions(self, block: str, conds: list) -> list:
        """``conds`` narrowed to the plan's conditions for ``block`` (Monte Carlo sets stay)."""
        keep = self.plan.get(block, {}).get("conditions")
        return conds if keep is None else [c for c in conds if c.is_mc or c.name in keep]

    def pex_plan(self, block: str) -> tuple:
        """(benches or None for all, condition names or None for the bench's); benches ()
        when the plan re-runs nothing on this block's extraction."""
        p = self.plan.get(block, {})
        pex = p.get("pex", "all")
        benches = None if pex == "all" else (() if pex == "none" else tuple(pex))
        conds = p.get("pex_conditions")
        return benches, (tuple(conds) if conds is not None else None)

    @property
    def seeds(self) -> int:
        return self.mc_seeds or (40 if self.form == "full" else 8)

    def conditions(self) -> list[Condition]:
        """Corner conditions of this run (no Monte Carlo).  Without asked corners: the form's
        own (short: tt at 27 C 1.8 V, ss at 125 C 1.62 V, ff at -40 C 1.98 V; full: the five MOS
        corners at every temperature and supply).  With asked corners, exactly those: the short
        form runs each at 27 C 1.8 V and at its two extremes (125 C 1.62 V, -40 C 1.98 V), the
        full form at every temperature and supply."""
        if self.form == "full":
            return full_form(tuple(self.corners) if self.corners else PROCESS_CORNERS)
        if not self.corners:
            return short_form()
        return [Condition(c, t, v) for c in self.corners for t, v in SHORT_POINTS]

    def as_dict(self) -> dict:
        """The inputs as given, plus what they resolve to (the datasheet prints both)."""
        d = asdict(self)
        d["conditions_run"] = [c.name for c in self.conditions()]
        d["mc_seeds_run"] = self.seeds
        return d


def load_yaml(path: str) -> dict:
    try:
        data = yaml.safe_load(Path(path).read_text())
    except OSError as e:
        raise InputError(f"cannot read config file {path}: {e.strerror}")
    except yaml.YAMLError as e:
        raise InputError(f"config file {path} is not valid YAML: {str(e).splitlines()[0]}")
    if not isinstance(data, dict):
        raise InputError(f"config file {path} must be a mapping of inputs")
    known = set(Inputs.__dataclass_fields__)
    bad = set(data) - known
    if bad:
        raise InputError(f"config file {path}: unknown key(s) {', '.join(sorted(bad))}")
    return data


def make_inputs(config: str | None = None, **flags) -> Inputs:
    data = load_yaml(config) if config else {}
    data.update({k: v for k, v in flags.items() if v is not None})
    if isinstance(data.get("corners"), str):
        data["corners"] = [c for c in data["corners"].replace(",", " ").split() if c]
    try:
        return Inputs(**data).validate()
    except TypeError as e:
        raise InputError(f"bad inputs: {e}")
    except ConditionError as e:
        raise InputError(str(e))
