"""The flow's results file holds one run: its id on every row, its inputs, the hash of every
netlist it simulated, and nothing of an earlier run (rows, simulations or layouts)."""
import hashlib
import json

from oxladder import flow, results
from oxladder.config import Inputs


def test_run_replaces_an_earlier_run(tmp_path, monkeypatch):
    build = tmp_path / "build"
    path = build / "results.json"
    (build / "sim" / "opamp" / "sch" / "dc" / "tt_27C_1v8").mkdir(parents=True)
    (build / "sim" / "opamp" / "sch" / "dc" / "tt_27C_1v8" / "ngspice.log").write_text("an earlier run")
    (build / "layout" / "opamp").mkdir(parents=True)
    path.write_text(json.dumps({"meta": {"run_id": "earlier"}, "planned": [
        {"block": "bandgap", "bench": "tempsweep", "stage": "sch", "conditions": ["tt_27C_1v8"]}],
        "rows": [{"block": "bandgap", "bench": "tempsweep", "measure": "vref_27c", "spec_id": "bandgap.vref",
                  "corner": "tt_27C_1v8", "stage": "sch", "value": 1.2, "run": "earlier"}]}))

    def fake_simulate(inputs, build_, blocks, results_path, faults=(), record=None, **kw):
        assert not (build_ / "sim" / "opamp").exists(), "the earlier run's simulations are still there"
        record.add([{"block": "opamp", "bench": "dc", "measure": "power_mw", "spec_id": "opamp.power",
                     "corner": "tt_27C_1v8", "stage": "sch", "value": 1.3}],
                   [{"block": "opamp", "bench": "dc", "stage": "sch", "conditions": ["tt_27C_1v8"]}])
        return []

    monkeypatch.setattr(flow, "simulate", fake_simulate)
    inputs = Inputs(form="short").validate()
    rec = flow.run(inputs, build, ["opamp"], path, signoff_stage=False)
    data = json.loads(path.read_text())
    assert results.one_run(data) == rec.run_id != "earlier"
    assert [r["block"] for r in data["rows"]] == ["opamp"] and data["rows"][0]["run"] == rec.run_id
    assert [p["block"] for p in data["planned"]] == ["opamp"]
    assert data["meta"]["inputs"]["conditions_run"] == ["tt_27C_1v8", "ss_125C_1v62", "ff_m40C_1v98"]
    assert data["meta"]["blocks"] == ["opamp"] and data["meta"]["signoff"] is False
    assert (build / flow.RUN_STAMP).read_text().strip() == rec.run_id
    assert not (build / "layout").exists()


def test_simulate_records_each_netlist_hash(tmp_path):
    """The hash in results.json is the sha256 of the netlist file the run simulated."""
    inputs = Inputs(form="short").validate()
    path = tmp_path / "results.json"
    flow.simulate(inputs, tmp_path, ["opamp"], path, benches=("dc",))
    data = json.loads(path.read_text())
    rid = results.one_run(data)
    hashes = data["meta"]["netlists"]["opamp/sch/dc"]
    assert hashes
    folder = tmp_path / "sim" / "opamp" / "sch" / "dc" / "tt_27C_1v8"
    for name, h in hashes.items():
        assert hashlib.sha256((folder / name).read_bytes()).hexdigest() == h, name
    assert {r["corner"] for r in data["rows"]} == {"tt_27C_1v8", "ss_125C_1v62", "ff_m40C_1v98"}
    assert all(r["run"] == rid for r in data["rows"])
    # a second, narrower run writes its own file: nothing of the first stays
    flow.simulate(inputs, tmp_path, ["opamp"], path, benches=("offset",))
    data2 = json.loads(path.read_text())
    assert {r["bench"] for r in data2["rows"]} == {"offset"} and results.one_run(data2) != rid
