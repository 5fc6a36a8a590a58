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


def test_startup_removed_fails_startup_row(no_startup):
    st = [l for l in no_startup if l["row"] == "bandgap.startup"]
    assert len(st) == 3 and any(l["verdict"] != "PASS" for l in st), st
