"""The datasheet: one generated Markdown file for the generated instance.

Per block, one table over the spec rows: the specification's figure, the limit in
force, schematic typical, schematic worst over corners, schematic Monte Carlo
mean and 3 sigma, extracted typical and worst, margin and status.  A row that
fails or was never measured is shown, in red words, never hidden.  Blocks may
offer ``plots(build_dir, out_dir) -> [(caption, png name)]``; the report only
links what they draw.
"""
from __future__ import annotations

import importlib
import json
import math
import re
import tempfile
from pathlib import Path

from . import spec as specmod
from . import guards, pdk
from .results import check
from .runner import ToolFault, run_tool

TYPICAL = "tt_27C_1v8"
PAPER = {  # the seed paper's reported op-amp figures (shared/refs, 0.18 um)
    "opamp.dc_gain": "107 dB", "opamp.ugb": "57.48 MHz", "opamp.phase_margin": "64.83 deg",
    "opamp.swing": "about 3 V", "opamp.power": "< 1.8 mW (target)",
}


def _fmt(v):
    if v is None or (isinstance(v, float) and not math.isfinite(v)):
        return "-"
    return f"{v:.4g}"


def red(s):
    return f'<span style="color:red">**{s}**</span>'


def tool_versions() -> dict:
    out = {}
    for name, cmd in (("ngspice", ["ngspice", "--version"]), ("magic", ["magic", "--version"]),
                      ("netgen", ["netgen", "-batch", "quit"]), ("klayout", ["klayout", "-v"])):
        try:
            with tempfile.TemporaryDirectory() as td:
                p = run_tool(cmd, Path(td), guards.VERSION_S, dict(block="tools", bench="version", stage="report", cond=name))
            txt = (p.stdout + p.stderr)
            m = re.search(r"(ngspice-\d+|\d+\.\d+[.\d]*)", txt)
            out[name] = m.group(1) if m else txt.strip().splitlines()[0][:40]
        except (OSError, ToolFault, IndexError):
            out[name] = "not found"
    return out


def kit_version() -> str:
    """open_pdks version of the kit, from the Magic tech file's version section."""
    tech = pdk.magic_tech()
    try:
        m = re.search(r"^version\s*\n\s*version\s+(\S+)", tech.read_text(errors="replace"), re.M)
    except OSError:
        return "unknown"
    return f"{pdk.name()} (open_pdks {m.group(1)})" if m else f"{pdk.name()} (version not found)"


LAYOUT_COLS = [("area_mm2", "area mm2"), ("drc_magic_errors", "Magic DRC errors"),
               ("drc_klayout_errors", "KLayout DRC errors"), ("lvs_errors", "LVS errors"),
               ("ring_closed", "guard ring"), ("shield_ok", "shield")]


def layout_table(rows: list) -> list[str]:
    """Area and sign-off verdicts per block (stage "layout" rows)."""
    lay = {}
    for x in rows:
        if x.get("stage") == "layout":
            lay.setdefault(x["block"], {})[x["measure"]] = x
    if not lay:
        return [red("no layout was signed off in this run"), ""]
    out = ["| block | " + " | ".join(h for _, h in LAYOUT_COLS) + " |",
           "|---|" + "---|" * len(LAYOUT_COLS)]
    total = 0.0
    for b, ms in lay.items():
        cells = []
        for k, _ in LAYOUT_COLS:
            x = ms.get(k)
            if x is None:
                cells.append("-")
            elif x.get("error"):
                cells.append(red("ERROR"))
            else:
                v = x["value"]
                txt = _fmt(v) if k == "area_mm2" else (("yes" if v >= 1 else "NO") if k in ("ring_closed", "shield_ok") else f"{v:g}")
                cells.append(txt if x.get("pass") in (True, None) else red(txt))
                if k == "area_mm2" and isinstance(v, (int, float)) and b != "top":   # the top holds them all
                    total += v
        out.append(f"| {b} | " + " | ".join(cells) + " |")
    out += ["", f"Sum of the signed-off block cells: {total:.4g} mm2 (blocks only; the top-level "
            "assembly is judged by the `top.area` row).", ""]
    return out


def power_table(rows: list) -> list[str]:
    """Power per block: every spec'd power row, typical and worst over corners, per stage."""
    by = {}
    for x in rows:
        if x.get("spec_id") and "power" in x["measure"] and not x.get("mc") \
                and isinstance(x.get("value"), (int, float)):
            by.setdefault((x["spec_id"], x["unit"]), {}).setdefault(x["stage"], []).append(x)
    if not by:
        return [red("no power was measured in this run"), ""]
    out = ["| row | unit | sch typ | sch max (corner) | pex typ | pex max (corner) |", "|---|---|---|---|---|---|"]
    for (sid, unit), st in sorted(by.items()):
        cells = []
        for stage in ("sch", "pex"):
            xs = st.get(stage, [])
            typ = [x for x in xs if x["corner"] == TYPICAL]
            cells.append(_fmt(typ[0]["value"]) if typ else "-")
            w = max(xs, key=lambda x: x["value"]) if xs else None
            cells.append(f"{_fmt(w['value'])} ({w['corner']})" if w else "-")
        out.append(f"| {sid} | {unit} | " + " | ".join(cells) + " |")
    return out + ["", "The op-amp row includes its CMFB; the bias-fed op-amp row (bias.opamp_power) "
                  "is the same op-amp run from the bias block.", ""]


def layout_pictures(rows: list, build: Path | None, out_dir: Path) -> list[str]:
    """Pictures the sign-off stage drew of each block's layout (build/layout/<b>/<b>_layout.png)."""
    import shutil
    md = []
    blocks = sorted({x["block"] for x in rows if x.get("stage") == "layout"})
    for b in blocks:
        src = Path(build) / "layout" / b / f"{b}_layout.png" if build else None
        if src is not None and src.exists():
            out_dir.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(src, out_dir / src.name)
            md += [f"![{b} layout](datasheet/{src.name})", f"*{b} layout (KLayout, from the signed-off GDS)*", ""]
        else:
            md += [red(f"no layout picture of {b} in this run"), ""]
    return md


def worst_scope(rows_by_id: dict, spec_rows: list, block: str) -> list[str]:
    """What each stage's worst column covers: the corner conditions this run measured the
    block at (the worst is taken over these and no others)."""
    out = []
    for stage in ("sch", "pex"):
        conds = sorted({x["corner"] for r in spec_rows if r.block == block for x in rows_by_id.get(r.id, [])
                        if x["stage"] == stage and not x.get("mc")})
        if conds:
            out.append(f"{stage} worst is over {len(conds)} condition{'s' if len(conds) > 1 else ''} of this "
                       f"run: {', '.join(conds)}.")
        else:
            out.append(f"{stage}: no corner condition measured in this run.")
    return [" ".join(out), ""]


def block_table(rows_by_id: dict, spec_rows: list, verdicts: dict, block: str) -> list[str]:
    out = worst_scope(rows_by_id, spec_rows, block)
    out += ["| row | specified | limit | sch typ | sch worst (corner) | sch MC mean / 3σ | pex typ | pex worst (corner) | margin | status |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for r in spec_rows:
        if r.block != block:
            continue
        rs = rows_by_id.get(r.id, [])

        def pick(stage, mc):
            return [x for x in rs if x["stage"] == stage and bool(x.get("mc")) == mc
                    and isinstance(x.get("value"), (int, float))]

        cells = {}
        worst_margin = None
        for stage in ("sch", "pex"):
            corner_rows = pick(stage, False)
            typ = [x for x in corner_rows if x["corner"] == TYPICAL]
            cells[f"{stage}_typ"] = _fmt(typ[0]["value"]) if typ else "-"
            if corner_rows:
                w = min(corner_rows, key=lambda x: r.margin(x["value"]))
                cells[f"{stage}_worst"] = f"{_fmt(w['value'])} ({w['corner']})"
                m = r.margin(w["value"])
                worst_margin = m if worst_margin is None else min(worst_margin, m)
            else:
                cells[f"{stage}_worst"] = "-"
            mcs = pick(stage, True)
            if mcs:
                info = mcs[0]["mc"]
                cells[f"{stage}_mc"] = f"{_fmt(info['mean'])} / {_fmt(3 * info['sigma'])} (n={info['n']})"
                m = r.margin(mcs[0]["value"])
                worst_margin = m if worst_margin is None else min(worst_margin, m)
            else:
                cells[f"{stage}_mc"] = "-"
        v = verdicts.get(r.id, [])
        if not v or all(x == "MISSING: bench not run" for x in v):
            status = red("NOT MEASURED")
        elif all(x == "PASS" for x in v):
            status = "PASS"
        elif any(x.startswith("ERROR") for x in v):
            status = red("ERROR")
        elif any(x.startswith("MISSING") for x in v):
            status = red("INCOMPLETE")
        else:
            status = red(f"FAIL ({sum(x == 'FAIL' for x in v)} of {len(v)})")
        specified = r.specified_text()
        if r.id in PAPER:
            specified += f" (paper: {PAPER[r.id]})"
        limit = r.limit_text()
        out.append(f"| {r.id} | {specified} | {limit} | {cells['sch_typ']} | {cells['sch_worst']} | "
                   f"{cells['sch_mc']} | {cells['pex_typ']} | {cells['pex_worst']} | "
                   f"{_fmt(worst_margin)} | {status} |")
    return out


def run_header(data: dict) -> list[str]:
    """Which run the datasheet shows: its id, times, blocks and a digest of every netlist it
    simulated (the sha256 of the per-bench hashes results.json holds)."""
    import hashlib
    meta = data.get("meta", {})
    nets = meta.get("netlists", {})
    digest = hashlib.sha256(json.dumps(nets, sort_keys=True).encode()).hexdigest()[:16]
    return [f"Run `{meta.get('run_id')}`: started {meta.get('started', '-')}, finished {meta.get('finished', '-')}; "
            f"blocks {', '.join(meta.get('blocks') or ['-'])}; sign-off {'yes' if meta.get('signoff') else 'no'}; "
            f"{len(nets)} bench netlists simulated (digest {digest}).", ""]


def unmet_section(data: dict, blocks) -> list[str]:
    """The unmet list held against this run (oxladder/spec/unmet.yaml): the rows not met, then
    the rows not built, each with its count."""
    from . import unmet
    entries = unmet.load()
    j = unmet.judge(data, entries, blocks=blocks)
    state = {id(x["entry"]): x for x in j.lines}
    spec_rows = specmod.load()
    by_id = {r.id: r for r in spec_rows}
    unit = {r.id: r.unit for r in spec_rows}
    out = ["## Unmet list", "",
           "Every (row, stage, condition) the design does not meet yet, and every row of the specification "
           "not built yet, from `oxladder/spec/unmet.yaml`, with this run's value where this run measured it. "
           "`last measured` is the list's record of an earlier run, not a figure of this run.", ""]
    if not entries:
        return out + ["unmet: none", ""]
    not_met = [(i, e) for i, e in enumerate(entries, 1) if e.built]
    not_built = [(i, e) for i, e in enumerate(entries, 1) if not e.built]
    out += [f"**{unmet.count_line(entries)}**", "", f"### Not met: {len(not_met)}", "",
            "| # | row | stage | conditions | limit | specified | last measured | this run | why | fix |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for i, e in not_met:
        this = state[id(e)]["this_run"]
        last = e.last_text(unit.get(e.row, ""))
        if e.out_of_reach:
            last = f"out of reach, best {e.best(by_id[e.row]):.4g} {unit[e.row]}; {last}"
        out.append(f"| {i} | {e.row} | {e.stage} | {e.where} | {e.limit} | {e.specified} | {last} | "
                   f"{red(this) if this != 'not run here' else this} | {e.why} | {e.fix} |")
    out += ["", f"### Not built: {len(not_built)}", "",
            "| part | rows (limit) | why | building it takes |",
            "|---|---|---|---|"]
    parts = {}
    for _, e in not_built:
        parts.setdefault((e.what, e.why, e.fix), []).append(e)
    for (what, why, takes), es in parts.items():
        rows = "; ".join(f"{e.row} ({e.limit})" for e in es)
        out.append(f"| {what} | {rows} | {why} | {takes} |")
    out.append("")
    for l in j.unlisted:
        out.append(red(f"not on the list: {l['row']} {l['stage']} @ {l['corner']}: {l['verdict']}"))
    for e, l in j.stale:
        out.append(red(f"stale entry: {e.row} {l['stage']} @ {l['corner']}: "
                       + ("passed in this run" if e.built else "listed as not built, simulated in this run")))
    return out + [""]


def write(results_path: Path, out_path: Path, build: Path | None = None) -> Path:
    """Raises results.MixedRunsError when the file holds rows of more than one run, or when
    ``build`` (whose simulations the plots read) holds another run than the file."""
    from .results import one_run, MixedRunsError
    data = json.loads(Path(results_path).read_text())
    rid = one_run(data)
    if build is not None:
        from .flow import RUN_STAMP
        stamp = Path(build) / RUN_STAMP
        held = stamp.read_text().strip() if stamp.exists() else None
        if held != rid:
            raise MixedRunsError(f"{build} holds the simulations of run {held or '(none named)'}, "
                                 f"the results file is run {rid}: its plots would be of another run")
    spec_rows = specmod.load()
    rows_by_id = {}
    for x in data["rows"]:
        if x.get("spec_id"):
            rows_by_id.setdefault(x["spec_id"], []).append(x)
    lines, _ = check(data, spec_rows)
    verdicts = {}
    for l in lines:
        verdicts.setdefault(l["row"], []).append(l["verdict"])
    inputs = data.get("meta", {}).get("inputs", {})
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    md = ["# oxladder datasheet", "",
          "Generated by `oxladder report` from `results.json`; every figure below was simulated in the run "
          "that wrote that file, and the plots come from the same run's folders.", ""] + run_header(data) + [
          "## Inputs", "",
          "| input | value |", "|---|---|"]
    for k in ("resolution", "swing_vpp", "load_pf", "corners", "form", "mc_seeds",
              "conditions_run", "mc_seeds_run"):
        md.append(f"| {k} | {inputs.get(k, '-')} |")
    kit = pdk.kit_dir()
    md += ["", f"Tools: " + ", ".join(f"{k} {v}" for k, v in tool_versions().items()) +
           f"; kit: {kit_version()} at {kit}", ""]
    md += ["## Layout sign-off", "",
           "DRC: Magic `drc(full)` counted with `drc listall why`, and "
           f"the kit's KLayout deck {pdk.klayout_drc_deck().name} "
           "with feol and beol (density and fill are left to a finished tile). LVS: netgen against the "
           "generator's netlist, judged on unique match, pins and properties.", ""]
    md += layout_table(data["rows"])
    md += layout_pictures(data["rows"], build, out_path.parent / "datasheet")
    md += ["## Power per block", ""]
    md += power_table(data["rows"])
    blocks = []
    for r in spec_rows:
        if r.block not in blocks:
            blocks.append(r.block)
    for b in blocks:
        md += [f"## {b}", ""]
        md += block_table(rows_by_id, spec_rows, verdicts, b)
        md.append("")
        try:
            mod = importlib.import_module(f"oxladder.blocks.{b}")
            plots = getattr(mod, "plots", None)
            if plots and build:
                # plots go in a folder beside the Markdown file, linked relatively
                for caption, png in plots(Path(build), out_path.parent / "datasheet"):
                    md += [f"![{caption}](datasheet/{png})", f"*{caption}*", ""]
        except ModuleNotFoundError:
            md += [red(f"block {b} is not built yet: its rows are not measured"), ""]
    md += unmet_section(data, data.get("meta", {}).get("blocks") or None)
    out_path.write_text("\n".join(md) + "\n")
    return out_path
