"""Hand analysis: it runs, prints the device table, its figures are sane, and each check
fails on a planted fault.  docs/limits.md covers every spec row."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from oxladder import hand
from oxladder.hand import bandgap, kit, ladder, opamp_first_cut as oa
from oxladder.spec import load as load_spec

ROOT = Path(__file__).resolve().parents[1]


def test_hand_prints_device_table(capsys):
    rc = hand.main(None)
    out = capsys.readouterr().out
    assert "OP-AMP first cut" in out and "BANDGAP" in out and "R-2R LADDER" in out and "AREA" in out
    hdr = [l for l in out.splitlines() if "W um" in l and "gm/ID" in l and "region" in l]
    assert hdr, "no device table header"
    rows = [l for l in out.splitlines() if re.match(r"\s+M\d+\s", l)]
    assert len(rows) >= 7
    assert all("saturation" in r for r in rows)
    assert rc == 0, out[-2000:]


def test_hand_fails_on_a_broken_block_report(monkeypatch, capsys):
    monkeypatch.setattr(hand, "block_reports", lambda: [("broken", "error: planted", False)])
    assert hand.main(None) == 1
    assert "planted" in capsys.readouterr().out


def test_opamp_first_cut_meets_brief():
    a = oa.analyse()
    assert a["a_db"] >= 80
    assert a["pm"] >= 60 and min(a["pm_robust"]) >= 55
    assert a["swing"] >= 2.0
    assert a["power_worst"] <= 1.8e-3
    assert a["en_1mhz"] <= 15e-9
    assert a["p2"] > 2 * 2 * math.pi * oa.UGB_DESIGN
    for d in a["dev"]:
        assert d["w"] > 0.42 and d["vdsat"] > 0


def test_opamp_first_cut_sees_planted_faults(monkeypatch):
    # second stage at 120 uA per side: the output pole and PM collapse
    monkeypatch.setattr(oa, "I2_SIDE", 120e-6)
    monkeypatch.setattr(oa, "DEVICES", [(n, r, d, L, g, (120e-6 if n in ("M9", "M11") else i))
                                        for n, r, d, L, g, i in oa.DEVICES])
    a = oa.analyse()
    assert min(a["pm_robust"]) < 55
    monkeypatch.undo()
    # a small input pair (20/0.5) breaks the 1 MHz noise budget through flicker
    monkeypatch.setattr(oa, "DEVICES", [(n, r, d, (0.15 if n == "M1" else L), (8.0 if n == "M1" else g), i)
                                        for n, r, d, L, g, i in oa.DEVICES])
    assert oa.analyse()["en_1mhz"] > 15e-9


def test_kit_figures_measured():
    mm = kit.mismatch()
    assert mm["seeds"] == kit.MC_SEEDS
    for g in mm["res"]:
        assert 1.5 < g["a_r_pct_um"] < 5
    assert 1 < mm["nfet"]["a_vt_mv_um"] < 10 and 1 < mm["pfet"]["a_vt_mv_um"] < 15
    nz = kit.gate_noise()["dev"]
    assert 6e-9 < nz["n80x1"]["vn_1mhz"] < 10e-9          # kit-notes 7.7 nV/rtHz
    assert 12e-9 < nz["n20x0.5"]["vn_1mhz"] < 20e-9       # kit-notes 15.8 nV/rtHz
    for v in nz.values():
        assert abs(v["id"] - 60e-6) < 15e-6


def test_kit_run_error_is_raised(tmp_path, monkeypatch):
    monkeypatch.setenv("OXLADDER_HAND_DIR", str(tmp_path))
    with pytest.raises(kit.KitError):
        kit._run("planted", "* bad\nx1 a b sky130_fd_pr__nfet_01v8 w=5 l=0.01\n.end\n")


def test_bandgap_first_cut():
    f = bandgap.first_cut()
    assert 10 < f["ratio"] < 12 and 1.2 < f["vref"] < 1.3
    s = bandgap.simulated()
    assert 1.1 < s["vref27"] < 1.3 and s["drift_ppm"] < 50
    # planted: the wrong ratio (zero TC of a 1:1 pair) drifts far beyond the limit
    d = kit.pnp_vbe()
    t, v1, vn = (np.array(d[k]) for k in ("temp", "vbe1_ptat", "vben_ptat"))
    vr = v1 + 5.0 * (v1 - vn)
    assert (vr.max() - vr.min()) / (np.interp(27, t, vr) * 165) * 1e6 > 50


def test_ladder_linearity_model():
    codes = np.arange(256)
    ideal = ladder.ladder_out(codes, np.ones(7), np.full(8, 2.0), 2.0)
    assert np.allclose(ideal, codes / 256)
    m = ladder.inl_dnl(ideal)
    assert m["inl"] < 1e-9 and m["dnl"] < 1e-9
    # planted: a 2R leg of the MSB opened (1000x) -> DNL far beyond 0.5 LSB
    leg = np.full(8, 2.0)
    leg[7] = 2000.0
    bad = ladder.ladder_out(codes, np.ones(7), leg, 2.0) - ladder.ladder_out(255 - codes, np.ones(7), np.full(8, 2.0), 2.0)
    assert ladder.inl_dnl(bad)["dnl"] > 0.5
    # the switch-resistance path agrees with superposition at Ron = 0
    assert np.allclose(ladder.ladder_out(codes, np.ones(7), np.full(8, 2.0), 2.0, 1e-12, 1e-12), ideal)


def test_ladder_matching_requirement():
    good = ladder.mc_linearity(0.0015, 300)
    bad = ladder.mc_linearity(0.005, 300)
    assert good["p_all40"] > 0.9
    assert bad["p_all40"] < 0.1
    assert ladder.switch_err(10.0) < 0.1 < ladder.switch_err(100.0)


def _missing_ids(text: str, ids) -> list:
    return [i for i in ids if f"`{i}`" not in text and not re.search(rf"\b{re.escape(i)}\b", text)]


def test_limits_md_covers_every_spec_row():
    text = (ROOT / "docs" / "limits.md").read_text()
    ids = [r.id for r in load_spec()]
    assert _missing_ids(text, ids) == []
    # planted: a spec row nobody wrote a decision for
    assert _missing_ids(text, ids + ["opamp.planted_row"]) == ["opamp.planted_row"]
    # the open definitions are decided
    for word in ("per side", "endpoint", "best-fit", "box method", "bounding box", "1 kHz to 10 MHz"):
        assert word.lower() in text.lower(), word
