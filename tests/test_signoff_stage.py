"""The shared sign-off stage: the extracted netlist stands in for exactly one schematic
sub-circuit, and a layout that cannot be built gives error rows that fail the check."""
import pytest

from oxladder import flow, results
from oxladder.blocks.opamp import signoff as opamp_signoff
from oxladder.config import Inputs
from oxladder.signoff import stage

NET = """* bench netlist
.subckt amp a b
m1 a b 0 0 n
.ends amp
.subckt top x y
xa x y amp
.ends top
"""
PEX = ".subckt amp a b\nxpex a b amp__pex\n.ends amp\n.subckt amp__pex a b\nr1 a b 1\n.ends\n"


def test_substitute_replaces_only_that_subckt():
    out = stage.substitute_subckt(NET, "amp", PEX)
    assert "m1 a b 0 0 n" not in out and "xpex a b amp__pex" in out
    assert ".subckt top x y" in out and out.count(".subckt amp ") == 1
    assert stage.defines(out, "top") and not stage.defines(out, "nope")


def test_substitute_refuses_a_missing_subckt():
    with pytest.raises(ValueError):
        stage.substitute_subckt(NET, "nope", PEX)


def test_broken_layout_gives_error_rows(tmp_path, monkeypatch):
    def boom(*a, **k):
        raise RuntimeError("magic died")
    monkeypatch.setattr(opamp_signoff, "view", boom)
    path = tmp_path / "results.json"
    flow.signoff(Inputs().validate(), tmp_path, ["opamp"], path)
    data = flow.load_results(path)
    lay = [r for r in data["rows"] if r["stage"] == "layout"]
    assert lay and all("magic died" in r["error"] for r in lay)
    lines, ok = results.check(data, blocks=["opamp"], stages=["layout"])
    lay_lines = [l for l in lines if l["stage"] == "layout"]
    assert not ok and len(lay_lines) >= 4 and all(l["verdict"].startswith("ERROR") for l in lay_lines)


def test_wrapped_extraction_keeps_port_order_and_internal_names():
    """The extraction stands in for the schematic sub-circuit with the schematic's port
    order; an internal label (vg) stays one level down, so `.ic v(xdut.vg)` means the same
    net at sch and pex; a layout-only port becomes a local net; a missing port is refused."""
    from oxladder.signoff import pex
    lay = ".subckt amp_flat b sub a\nr1 a vg 1\nr2 vg b 1\nc1 vg sub 1f\n.ends\n"
    out = pex.wrap_layout_subckt(lay, "amp_flat", "amp", ["a", "b"])
    assert out.splitlines()[0] == ".subckt amp a b"
    assert "r1 a vg 1" in out and "amp_flat" not in out and stage.defines(out, "amp")
    with pytest.raises(RuntimeError):
        pex.wrap_layout_subckt(lay, "amp_flat", "amp", ["a", "b", "c"])


def test_pex_jobs_typical_only_and_bench_filter(tmp_path):
    """A target marked typical_only re-runs only at the typical condition (the top's full
    form); without it every non-MC condition of the bench stays; benches narrows by name."""
    from oxladder.conditions import Condition
    from oxladder.runner import Bench
    deck = tmp_path / "d.spice"
    deck.write_text("* deck\n")
    conds = [Condition(), Condition(corner="ss", temp=125, vdd=1.62), Condition(corner="ff", temp=-40, vdd=1.98)]
    jobs = [(Bench("b", "one", deck, {"n.spice": NET}, ["x"]), conds),
            (Bench("b", "two", deck, {"n.spice": NET}, ["x"]), conds)]
    every = stage.pex_jobs(jobs, stage.PexTarget("amp", ["a", "b"]), PEX)
    assert [len(cs) for _, cs in every] == [3, 3]
    typ = stage.pex_jobs(jobs, stage.PexTarget("amp", ["a", "b"], benches=("two",), typical_only=True), PEX)
    assert [(b.name, [c.name for c in cs]) for b, cs in typ] == [("two", [Condition().name])]
    assert all(b.stage == "pex" for b, _ in typ)
