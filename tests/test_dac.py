"""DAC block: generator, hand constants, short-form benches, planted faults.

Short form (tt + ss_125C_1v62 + ff_m40C_1v98 + 8-seed MC) from `make test`'s run (build/ci);
every dac spec row must pass, and each planted fault must fail its row in the code sweep (the
only bench it touches), at the three short-form conditions.
"""
from __future__ import annotations

import math

import pytest

from oxladder import flow, results as res, unmet
from oxladder.config import Inputs
from oxladder.netlist import emit, parse_devices
from oxladder.runner import run_all
from oxladder.blocks.dac import generator, hand

# ---------------------------------------------------------------------------
@pytest.mark.parametrize("bits", [2, 8, 10, 12])
def test_generator_resolutions(bits):
    inp = Inputs(resolution=bits).validate()
    c = generator.generate(inp)
    assert c.ports == ["vdd", "vss", "refp", "refn"] + [f"d{i}" for i in range(bits)] + ["outp", "outn"]
    res_devs = [d for d in c.devices if d.kind == "res"]
    # rungs (N-1) + legs (2N) + termination (2) + dummies (2), per ladder
    assert len(res_devs) == 2 * ((bits - 1) + 2 * bits + 2 + 2)
    # one unit resistor everywhere
    assert len({(d.model, d.params["l"]) for d in res_devs}) == 1
    for backend in ("spice", "hdl21"):
        try:
            _, text = emit(c, backend)
        except ImportError:
            continue
        devs = parse_devices(text)
        assert sum(1 for (sub, _), v in devs.items() if "res_high_po" in v[0]) == len(res_devs)


def test_generator_faults_differ():
    inp = Inputs().validate()
    base = parse_devices(emit(generator.generate(inp), "spice")[1])
    leg = parse_devices(emit(generator.generate(inp, ("leg_2r_open",)), "spice")[1])
    sw = emit(generator.generate(inp, ("switch_4x",)), "spice")[1]
    assert base != leg and "p_open_leg" in str(leg.values())
    assert "dac_sw_weak" in sw
    with pytest.raises(ValueError):
        generator.generate(inp, ("no_such_fault",))


def test_hand_budget_consistent():
    d = hand.design(Inputs().validate())
    assert hand.unit_sigma(d.res_width, d.res_l) <= d.sigma_target
    assert d.switch_dnl_lsb <= hand.SWITCH_DNL_LSB * 1.05
    assert d.settle_ns <= hand.SETTLE_BUDGET_NS and d.noise_uv <= hand.NOISE_BUDGET_UV
    assert 0 < d.refn < hand.VOCM < d.refp < hand.VDD
    assert "chosen unit" in hand.report()


def test_hand_constants_match_ngspice():
    """Pair-mismatch sigma and switch Ron in hand.py agree with a fresh ngspice measurement."""
    m = hand.measure("1p41", 10.0, n=200)
    predicted_pair = hand.unit_sigma("1p41", 10.0) * math.sqrt(2)
    assert abs(m["sigma_pair"] / predicted_pair - 1) < 0.15, (m, predicted_pair)
    assert abs(m["sigma_pair"] / hand.MEASURED_PAIR[("1p41", 10.0)] - 1) < 0.02
    assert abs(m["ron_n_w"] / hand.RON_N_W - 1) < 0.05
    assert abs(m["ron_p_w"] / hand.RON_P_W - 1) < 0.05


# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def nominal(ci):
    """`make test`'s run, its dac schematic rows (the short form and the 8-seed MC)."""
    return {"planned": [p for p in ci.data["planned"] if p["block"] == "dac" and p["stage"] == "sch"],
            "rows": ci.rows(block="dac", stage="sch")}


def _lines(data):
    lines, _ = res.check(data, blocks=["dac"], stages=["sch"])
    return lines


def test_dac_rows_pass(nominal):
    lines = _lines(nominal)
    assert lines
    planned = {p["bench"] for p in nominal["planned"]}
    assert {"codesweep", "codesweep_mc", "step", "noise"} <= planned
    bad = unmet.unlisted(lines)
    assert not bad, res.format_table(bad)


def test_dac_step_is_buffered(nominal):
    """Step and noise run on ladder + op-amp buffer (there is no unbuffered stand-in)."""
    flags = [r["value"] for r in nominal["rows"] if r["measure"] == "buffered"]
    assert len(flags) == 6 and all(v == 1.0 for v in flags)


def test_broken_opamp_generator_is_an_error(monkeypatch):
    """An op-amp generator that raises stops the DAC's benches: no silent unbuffered ladder."""
    from oxladder.blocks import dac
    from oxladder.blocks.opamp import generator as og

    def broken(inputs, *a, **k):
        raise RuntimeError("op-amp generator broken (planted)")
    monkeypatch.setattr(og, "generate", broken)
    with pytest.raises(RuntimeError, match="planted"):
        dac.benches(Inputs().validate())


def test_step_bench_biases_each_buffer_copy():
    """The step deck holds two DUT copies (full scale, major carry); each op-amp buffer gets its
    own 20 uA ibias source.  Sharing one ran each buffer at 10 uA (this op-amp: FS settling
    136 ns at tt against 130.5 with a source each; an op-amp whose NMOS cascode source is a replica
    leg's I x R read 232 ns).  Shown to fail with the shared source planted back
    (BUFPORTS_MC = "vcm ibias")."""
    import re
    from oxladder import runner
    from oxladder.blocks import dac
    inputs = Inputs().validate()
    step = next(b for b, _ in dac.benches(inputs) if b.name == "step")
    subs = {k: (f"{v:g}" if isinstance(v, float) else str(v)) for k, v in step.params.items()}
    subs.update(LIB="", TEMP="27", VDD="1.8", DUT="", SEEDS="0", COND="tt", WORK=".")
    deck = runner.fill_deck(step.deck.read_text(), subs)
    copies = [l.split() for l in deck.splitlines() if re.match(r"x(fs|mc) ", l)]
    assert len(copies) == 2
    ib_nets = {c[-4] for c in copies}                       # ... vcm ibias outp outn TOP
    assert len(ib_nets) == 2, ib_nets
    for net in ib_nets:
        src = [l.split() for l in deck.splitlines() if l.split()[:3] and l.split()[2:3] == [net]
               and l.lower().startswith("i")]
        assert len(src) == 1 and float(src[0][3]) == pytest.approx(dac.IBIAS_A), (net, src)


def test_mc_has_every_seed(nominal):
    rows = [r for r in nominal["rows"] if r["bench"] == "codesweep_mc" and r["spec_id"]]
    assert rows and all(len(r["samples"]) == 8 for r in rows)
    # the samples differ: mismatch is really on
    assert len({round(v, 6) for v in rows[0]["samples"]}) == 8


# ---------------------------------------------------------------------------
def _fault_rows(fault, tmp_path):
    inp = Inputs(form="short").validate()
    jobs = [(b, c) for b, c in flow.collect(inp, ["dac"], (fault,)) if b.name == "codesweep"]
    assert len(jobs) == 3
    ms = run_all(jobs, tmp_path)
    return {(r["spec_id"], r["corner"]): r for r in res.rows_from_measurements(ms) if r["spec_id"]}


def test_fault_leg_2r_open_fails_dnl(tmp_path):
    rows = _fault_rows("leg_2r_open", tmp_path)
    dnl = [r for (sid, _), r in rows.items() if sid == "dac.dnl"]
    assert len(dnl) == 3 and not any(r["pass"] for r in dnl)


def test_fault_switch_4x_fails_inl(tmp_path):
    """MSB switch 4x too narrow: a binary-weight error, so DNL (2x) fails at every corner and
    INL (1x) fails where Ron is highest (ss_125C_1v62); the short form catches it."""
    rows = _fault_rows("switch_4x", tmp_path)
    inl = [r for (sid, _), r in rows.items() if sid == "dac.inl"]
    dnl = [r for (sid, _), r in rows.items() if sid == "dac.dnl"]
    assert len(inl) == 3 and any(not r["pass"] for r in inl)
    assert not any(r["pass"] for r in dnl)
    # and the fault really moved INL: every corner well above the nominal ~0.05-0.09 LSB
    assert all(r["value"] > 0.25 for r in inl)
