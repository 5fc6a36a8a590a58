"""The shared sign-off stage: the extracted netlist stands in for exactly one schematic
sub-circuit, and a layout that cannot be built gives error rows that fail the check."""
from pathlib import Path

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


RC = """* extracted
.subckt cell a b c
R0 a a.n1 0.4
R1 a.n1 a.n2 0.3
R2 a.n2 x.t1 120.5
R3 b c 0.2
R4 x.t1 x.t2 5
X0 a.n2 x.t2 b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a.n1 0 1.5f
C1 a 0 0.5f
C2 a.n2 a.n1 0.1f
C3 x.t2 b 0.2p
.ends cell
"""


def test_reduce_rc_shorts_small_resistors_only():
    from oxladder.signoff import pex
    r = pex.reduce_rc(RC, rmin=1.0)
    t = r["text"]
    # the two sub-ohm resistors of net a are gone, the device lands on the port a
    assert "R0 " not in t and "R1 " not in t and "X0 a x.t2 b b sky130_fd_pr__nfet_01v8 w=1 l=0.15" in t
    assert "R2 a x.t1 120.5" in t and "R4 x.t1 x.t2 5" in t
    # a sub-ohm resistor between two ports stays (the ports keep their own names)
    assert "R3 b c 0.2" in t
    # the caps of the merged node are summed, a cap inside one node is dropped
    caps = {tuple(l.split()[1:3]): float(l.split()[3]) for l in t.splitlines() if l.startswith("Cr")}
    assert caps[("0", "a")] == pytest.approx(2e-15) and ("a", "a") not in caps
    assert caps[("b", "x.t2")] == pytest.approx(0.2e-12)
    assert r["resistors"] == 3 and r["shorted"] == 2
    assert t.rstrip().endswith(".ends cell")
    # rmin 0 changes no resistor
    assert pex.reduce_rc(RC, rmin=0)["resistors"] == 5


def test_pex_target_conditions():
    from oxladder.runner import Bench
    from oxladder.conditions import Condition
    b = Bench("x", "step", __file__, {"n.spice": NET}, ["m"], {}, 10.0)
    conds = [Condition(), Condition("ss", 125, 1.62)]
    t = stage.PexTarget("amp", ["a", "b"], conditions=(conds[1].name,))
    [(bb, cs)] = stage.pex_jobs([(b, conds)], t, PEX)
    assert [c.name for c in cs] == [conds[1].name] and bb.stage == "pex"


def test_pex_solver_choice(tmp_path):
    """Extracted benches are solved with KLU unless the block's target names them for the sparse
    solver (the ladder's code sweep: blocks/dac/signoff.py, measured); a deck with .noise never
    gets KLU (ngspice 45 has none)."""
    from oxladder.blocks.dac import signoff as dac_signoff
    from oxladder.runner import Bench
    deck = tmp_path / "d.spice"
    deck.write_text("* deck\n")
    jobs = [(Bench("b", "one", deck, {"n.spice": NET}, ["x"]), [stage.Condition()]),
            (Bench("b", "two", deck, {"n.spice": NET}, ["x"]), [stage.Condition()])]
    one, two = [b for b, _ in stage.pex_jobs(jobs, stage.PexTarget("amp", ["a", "b"], sparse=("two",)), PEX)]
    assert ".options klu" in one.netlists["n.spice"] and ".options klu" not in two.netlists["n.spice"]
    assert dac_signoff.PEX_SPARSE == ("codesweep",)


def test_ci_ladder_extraction_ran_without_klu(ci):
    """`make test`'s run re-ran the ladder's code sweep on its extraction with the sparse solver."""
    rows = ci.rows(block="dac", bench="codesweep", stage="pex")
    assert rows and not any(r["error"] for r in rows)
    runs = sorted((ci.build / "sim" / "dac" / "pex" / "codesweep").glob("tt_27C_1v8*/dac.spice"))
    assert runs and all(".options klu" not in f.read_text() for f in runs)
