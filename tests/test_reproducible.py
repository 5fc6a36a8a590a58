"""Fixed seeds: the same numbers twice, in parallel, and samples that differ."""
from pathlib import Path

from oxladder.conditions import mc_set
from oxladder.runner import Bench, run_all

DECK = Path(__file__).parent / "cases" / "mc_pair.spice"


def test_same_numbers_twice(tmp_path):
    b = Bench("repro", "mc_pair", DECK, {}, ["ratio_err_pm"])
    cond = mc_set(5)
    a = run_all([(b, cond)], tmp_path / "a", workers=2)
    c = run_all([(b, cond)], tmp_path / "b", workers=2)
    assert not a[0].error, a[0].error
    assert a[0].values == c[0].values
    assert len(set(a[0].values)) == 5       # the seeds really differ
    assert any(v != 0 for v in a[0].values)  # mismatch really on
