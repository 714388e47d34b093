"""The DC test of a cell with check = "dc" (a cell with no logic protocol): each entry of its
table's dc list is an operating point whose outputs must lie in their stated ranges. Run on a
made-up inverter written as SPICE (tests/cases/dc), in-process and through the flow with a copy
of the spec that holds its table."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys

import pytest

from conftest import KIT, ROOT
from omtile import flow, spec
from omtile.signoff import sim
from omtile.signoff.kit import SignoffError

NET = ROOT / "tests" / "cases" / "dc" / "nocell_inv.spice"
TABLE = {"name": "nocell_inv", "check": "dc", "ports": ["IN", "OUT", "VDD", "VSS"],
         "directions": {"IN": "input", "OUT": "output", "VDD": "inout", "VSS": "inout"},
         "dc": [{"inputs": {"IN": 0}, "expect": {"OUT": [0.9, 1.0]}},
                {"inputs": {"IN": 1}, "expect": {"OUT": [0.0, 0.1]}}]}
TOML = """
[cells.nocell_inv]
name = "nocell_inv"
generator = "omtile.cells.nocell"
check = "dc"
ports = ["IN", "OUT", "VDD", "VSS"]
directions = { IN = "input", OUT = "output", VDD = "inout", VSS = "inout" }
dc = [{ inputs = { IN = 0 }, expect = { OUT = [0.9, 1.0] } }, { inputs = { IN = 1 }, expect = { OUT = [LO, 0.1] } }]
"""


def table(**dc):
    t = json.loads(json.dumps(TABLE))
    for k, v in dc.items():
        t["dc"][int(k[1:])]["expect"]["OUT"] = v
    return t


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return sim.run_dc(NET, TABLE, "typ", tmp_path_factory.mktemp("dc"))


def test_inverter_meets_its_dc_tests(clean):
    assert clean["problems"] == []
    v = [r["v_vdd"] for r in clean["points"]]
    assert v[0] > 0.99 and v[1] < 0.01


@pytest.mark.parametrize("side", ["lo", "hi"])
def test_just_past_either_bound_fails_and_names_the_pin(clean, tmp_path, side):
    """Entry 0 just past its measured value on one side, entry 1 left as it is: only entry 0
    fails, and the problem names the entry, the pin and the voltage."""
    v = clean["points"][0]["v_vdd"]
    rng = [v + 2e-4, v + 0.1] if side == "lo" else [v - 0.1, v - 2e-4]
    r = sim.run_dc(NET, table(e0=rng), "typ", tmp_path)
    assert len(r["problems"]) == 1
    assert r["problems"][0].startswith("dc[0] typ") and "OUT = " in r["problems"][0]
    assert [p["ok"] for p in r["points"]] == [False, True]


def test_garbled_dc_tables_fail(tmp_path):
    for bad in ({**TABLE, "dc": []},
                {**TABLE, "dc": [{"inputs": {"OUT": 1}, "expect": {"OUT": [0, 1]}}]},
                {**TABLE, "dc": [{"inputs": {"IN": 1}, "expect": {"IN": [0, 1]}}]},
                {**TABLE, "dc": [{"inputs": {"IN": 1}, "expect": {"OUT": [0.5, 0.1]}}]},
                {**TABLE, "dc": [{"inputs": {"IN": 1}}]}):
        with pytest.raises(SignoffError):
            sim.run_dc(NET, bad, "typ", tmp_path)


@pytest.mark.parametrize("lo,want", [("0.0", "pass"), ("0.05", "fail")])
def test_flow_sim_step_runs_the_dc_test_of_a_table_entry(tmp_path, lo, want):
    """A copy of the spec with the made-up cell's table: `flow sim --cell nocell_inv` runs its
    DC tests at every corner (the extracted netlist stands in from tests/cases)."""
    text = (ROOT / "spec" / "omtile.toml").read_text()
    sp = tmp_path / "omtile.toml"
    sp.write_text(text.replace("\n[swing]", "\n" + TOML.replace("LO", lo).lstrip() + "\n[swing]", 1))
    b = tmp_path / "b"
    net = flow.work_dir(b, "nocell_inv") / "pex" / "nocell_inv_pex.spice"
    net.parent.mkdir(parents=True)
    shutil.copyfile(NET, net)
    env = dict(os.environ, OMTILE_SPEC=str(sp), PYTHONPATH=str(ROOT / "src"), PDK=KIT)
    p = subprocess.run([sys.executable, "-m", "omtile.flow", "sim", "--cell", "nocell_inv", "--build", str(b)],
                       cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=spec.load()["timeouts"]["flow_s"])
    r = json.loads((b / "results" / "nocell_inv" / "sim.json").read_text())
    assert r["verdict"] == want, (p.stdout, r.get("error"))
    assert r["check"] == "dc" and set(r["corners"]) == {"typ", "slow"}
    if want == "fail":
        assert p.returncode == 1
        assert any(x.startswith("dc[1] ") and "OUT = " in x and "outside [0.05, 0.1]" in x for x in r["problems"])
    else:
        assert p.returncode == 0
