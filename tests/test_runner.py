"""A bench that goes wrong becomes an error row that fails the check."""
from pathlib import Path

import pytest

from oxladder import results as res
from oxladder.conditions import Condition, mc_set
from oxladder.runner import Bench, fill_deck, DeckError, run_bench, scan_log

DECK = Path(__file__).parent / "cases" / "runner_faults.spice"
GOOD_DEV = "xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5"
ECHO = "echo RESULT id $&id"


def bench(fault_line=GOOD_DEV, echo=ECHO, measures=("id",)):
    return Bench("runnertest", "faults", DECK, {}, list(measures),
                 {"FAULT_LINE": fault_line, "ECHO_LINE": echo})


def test_good_run(tmp_path):
    ms = run_bench(bench(), Condition(), tmp_path)
    assert ms[0].error == "" and 1e-5 < ms[0].values[0] < 1e-3


@pytest.mark.parametrize("fault,echo,measures,what", [
    ("xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.05", ECHO, ("id",), "modelname"),  # outside bins
    (GOOD_DEV, "* no echo", ("id",), "missing"),                                         # no RESULT
    (GOOD_DEV, ECHO, ("id", "gm"), "missing"),                                            # one of two missing
    ("xm1 d g 0 0 no_such_model w=5 l=0.5", ECHO, ("id",), ""),                           # unknown model
    (GOOD_DEV, "echo RESULT id nan", ("id",), "finite"),                                  # not a number
    (GOOD_DEV + "\n.ic v(no_such_node)=0", ECHO, ("id",), "non-existent"),            # .ic on nothing
])
def test_failures_become_error_rows(tmp_path, fault, echo, measures, what):
    ms = run_bench(bench(fault, echo, measures), Condition(), tmp_path)
    bad = [m for m in ms if m.error]
    assert bad, "the planted failure was not seen"
    assert what.lower() in " ".join(m.error for m in bad).lower()
    rows = res.rows_from_measurements(ms, spec_rows=[])
    assert all(r["value"] is None or r["error"] == "" for r in rows)


def test_unfilled_placeholder():
    with pytest.raises(DeckError, match="NOPE"):
        fill_deck("a ${NOPE} b", {})
    assert fill_deck("echo $&x ${A}", {"A": 1}) == "echo $&x 1"


def test_mc_sample_count_enforced(tmp_path):
    # An MC condition expecting 3 samples gets 1: error, not a short pass.
    ms = run_bench(bench(), mc_set(3), tmp_path)
    assert "1 of 3" in ms[0].error


def test_scan_log_patterns():
    assert scan_log("doAnalyses: TRAN:  Timestep too small") != ""
    assert scan_log("RESULT x 1\nNote: fine") == ""
