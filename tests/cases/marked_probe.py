"""Run by tests/test_check.py::test_a_marked_test_fails (not collected by the suite: its name is
not test_*.py).  The suite's conftest must fail a test carrying a mark other than the plain
ones, whatever its body does."""
import pytest


def test_plain():
    pass


@pytest.mark.planted_mark
def test_marked():
    pass
