"""Bad input and a missing tool: one-line error, non-zero exit, build/ untouched."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from oxladder.config import InputError, make_inputs, MAX_SWING_VPP

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def cli(args, build, env=None):
    return subprocess.run([sys.executable, "-m", "oxladder", "run", "--build", str(build), *args],
                          cwd=ROOT, capture_output=True, text=True, env=env, timeout=120)


@pytest.fixture
def old_build(tmp_path):
    b = tmp_path / "build"
    b.mkdir()
    (b / "results.json").write_text('{"sentinel": 1}')
    return b


@pytest.mark.parametrize("args,words", [
    (["--resolution", "0"], "resolution 0"),
    (["--resolution", "1"], "resolution 1"),
    (["--resolution", "13"], "resolution 13"),
    (["--swing", "3.7"], "above what"),
    (["--swing", "0"], "positive"),
    (["--load", "0"], "load"),
    (["--load", "-2"], "load"),
    (["--corners", "tt,xx"], "unknown corner 'xx'"),
    (["--config", str(CASES / "bad_yaml.yaml")], "not valid YAML"),
    (["--config", str(CASES / "no_such_file.yaml")], "cannot read"),
])
def test_bad_input(old_build, args, words):
    before = sorted(p.name for p in old_build.rglob("*"))
    r = cli(args, old_build)
    assert r.returncode == 2, r.stderr
    err = r.stderr.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("oxladder: error:") and words in err[0], r.stderr
    assert (old_build / "results.json").read_text() == '{"sentinel": 1}'
    assert sorted(p.name for p in old_build.rglob("*")) == before


def test_missing_tool(old_build, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    env = dict(os.environ, PATH=str(empty))
    r = cli([], old_build, env)
    assert r.returncode == 3
    err = r.stderr.strip().splitlines()
    assert len(err) == 1 and "missing tool: ngspice" in err[0]
    assert (old_build / "results.json").read_text() == '{"sentinel": 1}'


def test_missing_pdk_root(old_build):
    env = dict(os.environ, PDK_ROOT="/nonexistent")
    r = cli([], old_build, env)
    err = r.stderr.strip().splitlines()
    assert r.returncode == 3 and len(err) == 1 and "missing kit" in err[0] and "/nonexistent" in err[0]
    assert (old_build / "results.json").read_text() == '{"sentinel": 1}'


def test_unknown_kit_name(old_build):
    """The kit's name is read in one place (oxladder/pdk.py): a made-up name ends the run at
    once with one line naming it, exit 3, earlier results untouched."""
    env = dict(os.environ, PDK="nokit")
    r = cli([], old_build, env)
    err = r.stderr.strip().splitlines()
    assert r.returncode == 3 and len(err) == 1 and "nokit" in err[0] and "missing kit" in err[0], r.stderr
    assert (old_build / "results.json").read_text() == '{"sentinel": 1}'


def test_kit_paths_follow_the_kit_name(monkeypatch):
    from oxladder import pdk, runner
    monkeypatch.setenv("PDK", "nokit")
    assert pdk.name() == "nokit" and runner.kit_lib().parts[-4] == "nokit"
    assert pdk.magicrc().name == "nokit.magicrc" and pdk.netgen_setup().name == "nokit_setup.tcl"
    assert "missing kit: nokit" in pdk.problem()
    monkeypatch.delenv("PDK")
    assert pdk.name() == pdk.SUPPORTED and pdk.problem() == ""


def test_good_config_and_flags():
    i = make_inputs(str(CASES / "good_inputs.yaml"), swing_vpp=1.5)
    assert i.resolution == 8 and i.swing_vpp == 1.5 and i.corners == ["tt", "ss", "ff"]
    assert len(i.conditions()) == 9
    # no corners asked: the short form's own three
    assert [c.name for c in make_inputs().conditions()] == ["tt_27C_1v8", "ss_125C_1v62", "ff_m40C_1v98"]
    assert make_inputs(resolution=12).resolution == 12
    assert MAX_SWING_VPP == pytest.approx(2.8)
    with pytest.raises(InputError):
        make_inputs(resolution=2.5)


def test_asked_corners_run_exactly():
    """--corners tt,sf --form short: each asked corner at 27 C 1.8 V and at the short form's two
    extremes (125 C 1.62 V, -40 C 1.98 V); nothing of another corner."""
    i = make_inputs(corners="tt,sf", form="short")
    assert [c.name for c in i.conditions()] == ["tt_27C_1v8", "tt_125C_1v62", "tt_m40C_1v98",
                                                "sf_27C_1v8", "sf_125C_1v62", "sf_m40C_1v98"]
    assert [c.name for c in make_inputs(corners="hl").conditions()] == ["hl_27C_1v8", "hl_125C_1v62", "hl_m40C_1v98"]
    full = make_inputs(corners="sf", form="full").conditions()
    assert len(full) == 9 and {c.corner for c in full} == {"sf"}
    with pytest.raises(InputError, match="corners named twice"):
        make_inputs(corners="tt,tt")


def test_full_form_conditions():
    i = make_inputs(form="full")
    names = [c.name for c in i.conditions()]
    assert len(names) == 45 and "fs_m40C_1v62" in names and i.seeds == 40


@pytest.mark.parametrize("tool", ["magic", "netgen", "klayout"])
def test_each_layout_tool_is_checked(old_build, tmp_path, tool):
    """PATH holds links to every tool but one: that one is named."""
    import shutil
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for t in ("ngspice", "magic", "netgen", "klayout"):
        if t != tool:
            (bindir / t).symlink_to(shutil.which(t))
    env = dict(os.environ, PATH=str(bindir))
    r = cli([], old_build, env)
    assert r.returncode == 3 and f"missing tool: {tool}" in r.stderr
    assert (old_build / "results.json").read_text() == '{"sentinel": 1}'


def test_run_plan_narrows_blocks():
    """The plan of `make test`'s run (tests/cases/ci_short.yaml): every block at the short
    form's three conditions, the ladder's extraction in the code sweep at typical, no re-run on
    the reference extractions; and a plan's conditions narrow a block's."""
    i = make_inputs(str(CASES / "ci_short.yaml"))
    conds = i.conditions()
    from oxladder.conditions import mc_set
    assert [c.name for c in i.block_conditions("top", conds)] == ["tt_27C_1v8", "ss_125C_1v62", "ff_m40C_1v98"]
    narrowed = make_inputs(plan={"top": {"conditions": ["tt_27C_1v8"]}})
    assert [c.name for c in narrowed.block_conditions("top", conds)] == ["tt_27C_1v8"]
    assert i.block_conditions("opamp", conds) == conds
    mc = mc_set(8)
    assert i.block_conditions("top", conds + [mc])[-1] == mc       # Monte Carlo sets stay
    assert i.pex_plan("dac") == (("codesweep",), ("tt_27C_1v8",))
    assert i.pex_plan("bandgap") == ((), None) and i.pex_plan("opamp") == (None, None)
    assert i.pex_plan("top") == ((), None)
    assert i.seeds == 8 and i.form == "short"


@pytest.mark.parametrize("plan,words", [
    ({"nokit": {}}, "unknown block 'nokit'"),
    ({"top": {"corners": ["tt"]}}, "takes only"),
    ({"top": {"conditions": ["ss_27C_1v8"]}}, "not among this run's conditions"),
    ({"dac": {"pex": "some"}}, "pex must be all, none or a list"),
])
def test_bad_run_plan(plan, words):
    with pytest.raises(InputError, match=words):
        make_inputs(plan=plan)


def test_bad_run_plan_in_yaml_is_one_line(old_build):
    r = cli(["--config", str(CASES / "bad_plan.yaml")], old_build)
    assert r.returncode == 2
    err = r.stderr.strip().splitlines()
    assert len(err) == 1 and "not among this run's conditions" in err[0], r.stderr
    assert (old_build / "results.json").read_text() == '{"sentinel": 1}'
