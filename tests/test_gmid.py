"""gm/ID tables: they build from ngspice, are physically sane, and the lookup interpolates.
Each check is also shown to fail on a planted wrong table."""
import copy
import math

import numpy as np
import pytest

from oxladder import gmid
from oxladder.gmid import load_tables, lookup


@pytest.fixture(scope="module")
def tt():
    return load_tables("tt")


def test_tables_cover_devices_and_lengths(tt):
    assert set(tt["dev"]) == {"nfet", "pfet"}
    for dev in tt["dev"]:
        assert [float(k) for k in tt["dev"][dev]] == list(gmid.LENGTHS)
        c = tt["dev"][dev]["0.5"]
        assert len(c["vgs"]) == round(gmid.VDD / gmid.STEP) + 1
        for k in ("id_w", "gm_id", "gm_gds", "ft", "vdsat", "vth"):
            assert len(c[k]) == len(c["vgs"])


def test_tt_tables_sane(tt):
    assert gmid.sanity(tt) == []


def test_known_point_matches_kit_notes(tt):
    # kit-notes: nfet_01v8 W=5 L=0.5 Vds=0.9: Vth 0.629 V, gm/ID 10 at Vgs = 0.80 V
    c = tt["dev"]["nfet"]["0.5"]
    g = float(np.interp(0.80, c["vgs"], c["gm_id"]))
    assert 9.0 < g < 11.0
    vth = float(np.interp(0.80, c["vgs"], c["vth"]))
    assert abs(vth - 0.629) < 0.02


def test_sanity_catches_planted_faults(tt):
    # longer L with a lower intrinsic gain
    bad = copy.deepcopy(tt)
    bad["dev"]["nfet"]["2"] = copy.deepcopy(tt["dev"]["nfet"]["0.15"])
    assert any("gm/gds" in p for p in gmid.sanity(bad))
    # gm/ID scaled beyond physics
    bad = copy.deepcopy(tt)
    bad["dev"]["pfet"]["1"]["gm_id"] = [5 * g for g in bad["dev"]["pfet"]["1"]["gm_id"]]
    assert any("1/UT" in p or "3..30" in p for p in gmid.sanity(bad))
    # gm/ID rising with VGS in strong inversion (columns scrambled)
    bad = copy.deepcopy(tt)
    c = bad["dev"]["nfet"]["1"]
    c["gm_id"] = sorted(c["gm_id"])
    assert any("monotonic" in p for p in gmid.sanity(bad))


def test_lookup_at_a_table_point(tt):
    c = tt["dev"]["nfet"]["1"]
    i = int(np.argmin(abs(np.asarray(c["vgs"]) - 0.75)))
    r = lookup("nfet", 1.0, c["gm_id"][i])
    assert r["vgs"] == pytest.approx(c["vgs"][i], abs=1e-3)
    assert r["id_w"] == pytest.approx(c["id_w"][i], rel=1e-3)
    assert r["ft"] == pytest.approx(c["ft"][i], rel=1e-3)
    assert set(r) >= {"id_w", "gm_gds", "ft", "vdsat", "vgs"}


def test_lookup_interpolates_between_lengths():
    a, b = lookup("nfet", 0.5, 12), lookup("nfet", 1.0, 12)
    m = lookup("nfet", 0.7, 12)
    for k in ("id_w", "gm_gds", "ft", "vgs"):
        lo, hi = sorted((a[k], b[k]))
        assert lo <= m[k] <= hi, k
    # aliases of the device name
    assert lookup("sky130_fd_pr__pfet_01v8", 1, 10)["id_w"] == lookup("pfet", 1, 10)["id_w"]
    # higher gm/ID: less current per width, lower Vdsat
    assert lookup("pfet", 1, 12)["id_w"] < lookup("pfet", 1, 8)["id_w"]
    assert lookup("pfet", 1, 12)["vdsat"] < lookup("pfet", 1, 8)["vdsat"]


def test_lookup_refuses_outside_the_table():
    with pytest.raises(ValueError):
        lookup("nfet", 0.1, 10)          # L below the table
    with pytest.raises(ValueError):
        lookup("nfet", 1.0, 40)          # gm/ID above weak inversion
    with pytest.raises(ValueError):
        lookup("pfet", 0.15, 18)         # short pfet never reaches 18 on its strong branch
    with pytest.raises(ValueError):
        lookup("bjt", 1.0, 10)


def test_corners_differ_in_threshold():
    vth = {c: lookup("nfet", 0.5, 12, corner=c)["vth"] for c in ("tt", "ss", "ff")}
    assert vth["ss"] > vth["tt"] > vth["ff"]


def test_bad_sweep_is_an_error_not_a_table(tmp_path):
    # L = 0.05 um is outside every nfet bin: ngspice stops; no table may be written
    with pytest.raises(gmid.TableError):
        gmid.build_corner("tt", lengths=(0.05,), out_dir=tmp_path)
    assert not (tmp_path / "tt.json").exists()
    with pytest.raises(ValueError):
        gmid.build_corner("xx", out_dir=tmp_path)
