"""The fault gate itself (tests/conftest.py): it must fail when a planted fault is not
caught or its test never ran, and every test it names must exist."""
import re

import conftest


def test_gate_passes_only_when_every_fault_is_caught(monkeypatch):
    outs = {node: "passed" for *_, node in conftest.FAULT_GATE}
    monkeypatch.setattr(conftest, "_gate_outcomes", outs)
    lines, ok = conftest._gate_lines()
    assert ok and all(l.endswith("caught") for l in lines)
    first = conftest.FAULT_GATE[0][3]
    outs[first] = "failed"                      # the check missed the fault
    lines, ok = conftest._gate_lines()
    assert not ok and "NOT CAUGHT (failed)" in lines[0]
    del outs[first]                             # the fault's test did not run
    lines, ok = conftest._gate_lines()
    assert not ok and "NOT RUN" in lines[0]


def test_every_gate_test_exists():
    for fault, _, _, node in conftest.FAULT_GATE:
        path, name = node.split("::")
        func = re.sub(r"\[.*\]$", "", name)
        text = (conftest.ROOT / path).read_text()
        assert re.search(rf"^def {re.escape(func)}\(", text, re.M), f"{fault}: no test {node}"
