"""Both netlist back-ends emit the same circuit, and every sky130-hdl21
pitfall of kit-notes is pinned on what we emit."""
import re
from pathlib import Path

import pytest

from oxladder import netlist as nl
from oxladder.conditions import Condition
from oxladder.runner import Bench, run_bench

# The Hdl21 back-end is installed by `make` (requirements-hdl21.txt); in the tests its absence is a
# failure (users without it still get the plain-SPICE back-end, which these tests compare it with).
import sky130_hdl21 as hdl21  # noqa: E402,F401


def sample_circuit():
    """A current mirror into a resistor, with a MIM cap and a pnp: every device kind."""
    c = nl.Circuit("sample_cell", ["vdd", "vss", "out"])
    c.pfet("mp_ref", "pg", "pg", "vdd", "vdd", w=4, l=1, nf=2, m=1)
    c.pfet("mp_out", "out", "pg", "vdd", "vdd", w=4, l=1, nf=2, m=3)
    c.res("r_ref", "pg", "mid", "vss", l=20, width="1p41", m=1)
    c.nfet("mn_cas", "mid", "vdd", "vss", "vss", w=2, l=0.5)
    c.mim("c_out", "out", "vss", w=10, l=8, m=2)
    c.pnp("q_out", "vss", "vss", "pe", size="3p40", m=8)
    c.res("r_out", "out", "pe", "vss", l=6.27, width="1p41")
    top = nl.Circuit("sample_top", ["vdd", "vss", "out"])
    top.inst("x1", c, vdd="vdd", vss="vss", out="out")
    return top


def both():
    top = sample_circuit()
    return nl.emit(top, "hdl21")[1], nl.emit(top, "spice")[1]


def test_same_devices_nets_models_sizes():
    h, s = both()
    dh, ds = nl.parse_devices(h), nl.parse_devices(s)
    assert dh.keys() == ds.keys() and len(dh) == 8
    for k in dh:
        mh, nh, ph = dh[k]
        ms, ns, ps = ds[k]
        assert mh == ms and nh == ns, k
        assert ph == ps, (k, ph, ps)


def test_compare_catches_a_difference():
    """The comparison itself can fail: a changed size is seen."""
    h, s = both()
    s2 = s.replace("l=20 ", "l=21 ")
    assert nl.parse_devices(h) != nl.parse_devices(s2)


def dev_line(text, name):
    return next(l for l in text.splitlines() if l.strip().startswith(f"x{name} "))


def test_pitfall_family_core_device():
    for text in both():
        assert "sky130_fd_pr__nfet_01v8 " in dev_line(text, "mn_cas")
        assert "20v0" not in text


def test_pitfall_plain_um_numbers():
    for text in both():
        line = dev_line(text, "mp_ref")
        assert re.search(r"\bw='?4'?\s", line) and re.search(r"\bl='?1'?\s", line)
        assert not re.search(r"=\s*'?[0-9.]+(u|n|m|µ)'?(\s|$)", line), line


def test_pitfall_mult_and_m():
    for text in both():
        p = nl.parse_devices(text)[("sample_cell", "xmp_out")][2]
        assert p["m"] == 3 and p["mult"] == 3


def test_pitfall_resistor_length():
    for text in both():
        p = nl.parse_devices(text)[("sample_cell", "xr_ref")]
        assert p[0] == "sky130_fd_pr__res_high_po_1p41" and p[2]["l"] == 20


def test_pitfall_mim_multiplier():
    for text in both():
        line = dev_line(text, "c_out")
        assert "mf=" not in line
        assert nl.parse_devices(text)[("sample_cell", "xc_out")][2]["m"] == 2


def test_size_outside_bins_rejected():
    c = nl.Circuit("bad", ["a"])
    with pytest.raises(nl.NetlistError, match="L=0.1"):
        c.nfet("m1", "a", "a", "a", "a", w=1, l=0.1)
    with pytest.raises(nl.NetlistError, match="W/finger"):
        c.nfet("m1", "a", "a", "a", "a", w=0.6, l=0.5, nf=2)


def test_same_operating_point(tmp_path):
    h, s = both()
    vals = {}
    for tag, text in (("hdl21", h), ("spice", s)):
        b = Bench("netlist", f"op_{tag}", Path(__file__).parent / "cases" / "sample_op.spice",
                  {"dut.spice": text}, ["v_out", "i_vdd"])
        ms = run_bench(b, Condition(), tmp_path)
        assert not any(m.error for m in ms), [m.error for m in ms]
        vals[tag] = {m.name: m.values[0] for m in ms}
    assert vals["hdl21"]["i_vdd"] > 1e-6  # a real circuit, not an empty one
    for k in vals["spice"]:
        assert vals["hdl21"][k] == pytest.approx(vals["spice"][k], rel=1e-6), k
