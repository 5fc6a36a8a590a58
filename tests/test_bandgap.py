"""Bandgap: the short-form simulation of `make test`'s run (tt + ss_125C_1v62 + ff_m40C_1v98,
8-seed Monte Carlo), every row judged, and the planted start-up fault caught by the start-up
bench (the only bench it touches)."""

import pytest

from oxladder import flow, results, unmet
from oxladder.config import Inputs
from oxladder.netlist import emit, parse_devices

BLOCK = "bandgap"


@pytest.fixture(scope="module")
def clean(ci):
    return ci.data, ci.lines([BLOCK], ["sch"])


@pytest.fixture(scope="module")
def no_startup(tmp_path_factory):
    """Only the bench the fault touches (startup), at the three short-form conditions."""
    d = tmp_path_factory.mktemp("bg_startup_removed")
    res = d / "results.json"
    flow.simulate(Inputs(form="short", mc_seeds=8).validate(), d, [BLOCK], res,
                  faults=("startup_removed",), benches=("startup",))
    lines, _ = results.check(flow.load_results(res), blocks=[BLOCK], stages=["sch"], benches=("startup",))
    return lines


def test_hand_report_and_netlist():
    from oxladder.blocks.bandgap import generate, hand
    txt = hand.report()
    assert "K = R2/R1" in txt and "R3" in txt
    devs = parse_devices(emit(generate(None), "spice")[1])
    models = {v[0] for v in devs.values()}
    assert "sky130_fd_pr__pnp_05v5_W3p40L3p40" in models
    assert any(m.startswith("sky130_fd_pr__res_high_po") for m in models)
    # the fault removes exactly the start-up leg
    devs_f = parse_devices(emit(generate(None, ("startup_removed",)), "spice")[1])
    gone = {k[1] for k in devs} - {k[1] for k in devs_f}
    assert gone and all(n.startswith(("xms", "xrs")) for n in gone)


def test_every_row_measured_and_passes(clean):
    _, lines = clean
    assert lines
    bad = unmet.unlisted(lines)
    assert not bad, results.format_table(bad)
    for rid in ("bandgap.vref", "bandgap.drift", "bandgap.drift_mc",
                "bandgap.power", "bandgap.line_reg", "bandgap.psrr_1k", "bandgap.psrr_1m",
                "bandgap.noise"):
        assert any(l["row"] == rid and l["verdict"] == "PASS" for l in lines), rid
    # the start-up row is measured at every condition and fails the criterion docs/limits.md set
    # (1 % of the DC value 20 us after a 10 us ramp): it is on the unmet list, with a figure
    start = [l for l in lines if l["row"] == "bandgap.startup"]
    assert start and all(l["verdict"] == "FAIL" for l in start), results.format_table(start)


def test_hand_noise_estimate():
    """The hand noise table: the RF-CF pole is what brings the core's ~0.5 uV/rtHz
    (modelled terms) under the 100 uVrms budget; without it the same terms give
    several hundred uVrms."""
    from oxladder.blocks.bandgap import hand
    nz = hand.noise()
    assert nz["total"] < 100e-6
    assert 4e3 < hand.filter_fc() < 10e3
    fc = hand.RF_OHMS
    try:
        hand.RF_OHMS = 1.0       # no filter: fc far above 10 MHz
        assert hand.noise()["total"] > 2 * nz["total"]
    finally:
        hand.RF_OHMS = fc
    assert "noise 1k-10M after RF-CF" in hand.report()


def test_output_filter_in_netlist():
    from oxladder.blocks.bandgap import generate
    from oxladder.netlist import parse_devices
    devs = parse_devices(emit(generate(None), "spice")[1])
    names = {k[1] for k in devs}
    assert any(n.startswith("xrf_") for n in names) and "xcf" in names, sorted(names)


def startup_judged_at(tmp_path, t_us: float, faults=()) -> dict:
    """The start-up bench at tt with its judging time moved from 20 us to ``t_us`` (and its
    transients from 30 us to ``t_us`` + 10 us): the same deck and criterion (1 % of the DC value
    from then on), only later.  {RESULT name: value}."""
    import dataclasses
    from oxladder.blocks import bandgap
    from oxladder.conditions import typical
    from oxladder.runner import run_all
    b = next(b for b, _ in bandgap.benches(Inputs(form="short").validate(), faults=faults) if b.name == "startup")
    text = b.deck.read_text()
    assert text.count("20u") >= 5 and "30u" in text       # the judging time and the transient ends
    deck = tmp_path / f"startup_{t_us:g}us.spice"
    deck.write_text(text.replace("30u", f"{t_us + 10:g}u").replace("20u", f"{t_us:g}u"))
    b = dataclasses.replace(b, deck=deck, variant=f"t{t_us:g}us" + "".join(faults))
    return {m.name: m.values[0] for m in run_all([(b, typical())], tmp_path) if not m.error}


def settled_at_tt(tmp_path) -> float:
    """When the clean circuit's Vref enters the 1 % band for good after a 10 us ramp at tt: the
    deck's own t_band, read from a run judged at 300 us (the 30 us bench ends before it)."""
    probe = startup_judged_at(tmp_path, 300)
    assert probe["started"] == 1 and 20 < probe["t_band_ramp10us_us"] < 300, probe
    return probe["t_band_ramp10us_us"]


def test_startup_check_passes_just_after_the_settling_time_and_fails_just_before(tmp_path):
    """The restored criterion can pass: judged 5 us after the clean circuit entered the 1 % band
    for good, the same deck gives started = 1; 5 us before it, started = 0.  (At 20 us, the
    criterion docs/limits.md set, it fails: the unmet list's entry.)"""
    t = settled_at_tt(tmp_path)
    late = startup_judged_at(tmp_path, round(t + 5))
    assert late["started"] == 1, late
    early = startup_judged_at(tmp_path, round(t - 5))
    assert early["started"] == 0 and early["started_ramp10us"] == 0, early


def test_startup_removed_fails_startup_row(no_startup, tmp_path):
    """The clean circuit fails the start-up row too (its entry on the unmet list), so the fault is
    held where the clean circuit passes: judged after the clean circuit has settled, the circuit
    without its start-up leg still has not started."""
    st = [l for l in no_startup if l["row"] == "bandgap.startup"]
    assert len(st) == 3 and all(l["verdict"] == "FAIL" for l in st), st
    got = startup_judged_at(tmp_path, round(settled_at_tt(tmp_path) + 5), faults=("startup_removed",))
    assert got.get("started") == 0 and got.get("vref_err20_ramp10us_pct", 0) > 50, got
