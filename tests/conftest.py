import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def cases():
    return CASES


# ---------------------------------------------------------------------------
# The run `make test` makes once before pytest: `oxladder run --config tests/cases/ci_short.yaml
# --build build/ci` (every block's short form, layouts, DRC, LVS and the extracted re-runs the
# tests judge).  Tests read its results and views; without them they fail.
CI_BUILD = Path(os.environ.get("OXLADDER_CI_BUILD", ROOT / "build" / "ci"))
CI_CONFIG = CASES / "ci_short.yaml"


class CiRun:
    """The results file and layout views of the pre-pytest run."""

    def __init__(self, build: Path):
        import json
        self.build = Path(build)
        self.path = self.build / "results.json"
        self.data = json.loads(self.path.read_text())

    def rows(self, **kw) -> list:
        return [r for r in self.data["rows"] if all(r.get(k) == v for k, v in kw.items())]

    def lines(self, blocks, stages=None) -> list:
        from oxladder import results
        return results.check(self.data, blocks=blocks, stages=stages)[0]

    def view(self, block: str):
        """The sign-off view the run laid out for ``block`` (flow.signoff keeps it)."""
        import pickle
        f = self.build / "layout" / block / "view.pickle"
        if not f.exists():
            pytest.fail(f"{f} missing: the pre-pytest run laid out no {block}")
        return pickle.loads(f.read_bytes())


@pytest.fixture(scope="session")
def ci():
    path = CI_BUILD / "results.json"
    if not path.exists():
        pytest.fail(f"{path} missing: `make test` writes it before pytest "
                    f"(oxladder run --config {CI_CONFIG.relative_to(ROOT)} --build {CI_BUILD})")
    return CiRun(CI_BUILD)


def layout_builds(tmp_path_factory, name, layout):
    """A module's layout builds, one per planted-fault set, each built once and shared by
    the module's tests: get(*faults) -> layout(dir, faults=...) result."""
    root = tmp_path_factory.mktemp(name)
    cache = {}

    def get(*faults):
        key = tuple(sorted(faults))
        if key not in cache:
            cache[key] = layout(root / ("_".join(key) or "clean"), faults=key)
        return cache[key]
    return get


@pytest.hookimpl(tryfirst=True)      # before xdist reads the marks (it suffixes "@group")
def pytest_collection_modifyitems(config, items):
    """Tests that share a module-scoped fixture (a simulation or a layout build) go to one
    xdist worker (`make test` runs --dist loadgroup): otherwise each worker that gets one
    of them runs the fixture again (the dac short form ran twice, 295 s + 285 s)."""
    for item in items:
        info = getattr(item, "_fixtureinfo", None)
        if info is None or any(m.name == "xdist_group" for m in item.iter_markers()):
            continue
        shared = sorted(n for n, defs in info.name2fixturedefs.items()
                        if defs and defs[-1].scope == "module")
        if shared:
            item.add_marker(pytest.mark.xdist_group(f"{item.module.__name__}:{'+'.join(shared)}"))


# ---------------------------------------------------------------------------
# The fault gate: every planted fault (the specification's "Proof" and CI paragraphs name
# them) is planted by one test, which passes only when the spec, LVS, DRC or layout check catches it.
# At the end of the run one line per fault says: planted, what must fail, caught.
# A fault whose test did not run or did not pass makes the whole run fail.
FAULT_GATE = [
    # (fault, where it is planted, expected failure, test node id)
    ("miller_r_short", "op-amp generator", "phase margin < 60 deg",
     "tests/test_opamp.py::test_fault_miller_r_short"),
    ("input_w_double", "op-amp generator", "offset and CMRR rows",
     "tests/test_opamp.py::test_fault_input_w_double"),
    ("startup_removed", "bandgap generator", "start-up row",
     "tests/test_bandgap.py::test_startup_removed_fails_startup_row"),
    ("mirror_2x", "bias generator", "delivered-current row",
     "tests/test_bias.py::test_mirror_2x_fails_current_row"),
    ("leg_2r_open (sch)", "DAC generator", "DNL row",
     "tests/test_dac.py::test_fault_leg_2r_open_fails_dnl"),
    ("switch_4x", "DAC generator", "INL row",
     "tests/test_dac.py::test_fault_switch_4x_fails_inl"),
    ("leg_2r_open (net opened)", "ladder layout", "LVS, and DNL re-simulated",
     "tests/test_signoff_dac.py::test_leg_2r_open_fails_lvs_and_dnl"),
    ("spacing_cut (ladder)", "ladder layout", "DRC in Magic and KLayout",
     "tests/test_signoff_dac.py::test_spacing_cut_fails_drc"),
    ("ring_gap (ladder)", "ladder layout", "guard-ring check",
     "tests/test_signoff_dac.py::test_ring_gap_fails_ring_check"),
    ("no_shield", "ladder layout", "shield check",
     "tests/test_signoff_dac.py::test_no_shield_fails_shield_check"),
    ("spacing_cut (op-amp)", "op-amp layout", "DRC in Magic and KLayout",
     "tests/test_signoff_opamp.py::test_spacing_cut"),
    ("net_short", "op-amp layout", "LVS",
     "tests/test_signoff_opamp.py::test_lvs_faults[net_short-final result]"),
    ("cmfb_float", "op-amp layout", "LVS, and output common mode re-simulated",
     "tests/test_flow_signoff.py::test_cmfb_float_fails_lvs_and_common_mode"),
    ("device_missize", "op-amp layout", "LVS property error",
     "tests/test_signoff_opamp.py::test_lvs_faults[device_missize-property errors]"),
    ("ring_gap (op-amp)", "op-amp layout", "guard-ring check",
     "tests/test_signoff_opamp.py::test_ring_gap"),
    ("spacing_cut (top)", "top layout", "DRC in Magic and KLayout",
     "tests/test_signoff_top.py::test_top_spacing_cut_caught"),
    ("net_short (top)", "top layout", "LVS",
     "tests/test_signoff_top.py::test_top_lvs_faults_caught[net_short]"),
    ("route_open (top)", "top layout", "LVS",
     "tests/test_signoff_top.py::test_top_lvs_faults_caught[route_open]"),
]

_gate_outcomes: dict = {}


def pytest_runtest_logreport(report):
    # runs in the controller under xdist too, so the table sees every worker's tests
    # under --dist loadgroup xdist suffixes a grouped test's id with "@group"
    nodeid = report.nodeid.split("@")[0]
    for _, _, _, node in FAULT_GATE:
        if nodeid == node:
            prev = _gate_outcomes.get(node)
            if report.when == "call" or (report.outcome != "passed" and prev in (None, "passed")):
                _gate_outcomes[node] = report.outcome


def _gate_lines():
    lines, ok = [], True
    for fault, where, expect, node in FAULT_GATE:
        outcome = _gate_outcomes.get(node)
        caught = outcome == "passed"
        ok &= caught
        state = "caught" if caught else ("NOT RUN" if outcome is None else f"NOT CAUGHT ({outcome})")
        lines.append(f"FAULT {fault:26s} planted in {where:18s} expected failure: {expect:40s} -> {state}")
    return lines, ok


def _gate_wanted(config) -> bool:
    # only a whole-suite run is a gate; a run of a few files says nothing of the others.
    # xdist workers see only their share of the tests: the controller judges.
    if hasattr(config, "workerinput"):
        return False
    args = [a for a in config.args if not a.startswith("-")]
    return all(Path(a).resolve() == (ROOT / "tests").resolve() for a in args) and bool(args)


# A test passes or fails: any other outcome (a test left out at run time, or one marked to be
# expected to fail) is counted as a failure, so nothing not yet met hides in the test suite.
# What the design does not meet yet is on the unmet list (oxladder/spec/unmet.yaml), which the
# tests hold to the run.
PLAIN_MARKS = {"parametrize", "xdist_group", "usefixtures", "filterwarnings"}


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    marks = sorted({m.name for m in item.iter_markers()} - PLAIN_MARKS) if rep.when == "setup" else []
    if rep.outcome not in ("passed", "failed") or marks:
        was = rep.outcome
        rep.outcome = "failed"
        rep.longrepr = (f"{item.nodeid}: a test must pass or fail, unmarked "
                        f"(outcome {was}, marks {marks or 'none'})")


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if not _gate_wanted(config):
        return
    lines, ok = _gate_lines()
    terminalreporter.section("fault gate")
    for l in lines:
        terminalreporter.write_line(l)
    terminalreporter.write_line(f"fault gate: {'every fault caught' if ok else 'FAILED'}")


def pytest_sessionfinish(session, exitstatus):
    if _gate_wanted(session.config) and exitstatus == 0 and not _gate_lines()[1]:
        session.exitstatus = 1
