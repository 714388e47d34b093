"""The via-programmed array (arrays.via_array, `make array`): drawn from the mapping's via map out
of the leaves; the kit's DRC (--no_density) finds nothing and the kit's LVS matches a netlist
written from the mapping (never from the via map or the layout). A deleted via in the via map
(tests/faults/flow.toml, kind = "array") is caught by LVS with the nets named; a missing or
garbled via map, a map with a point the drawing has no via site for, and a row with more global
pairs than its free tracks cannot run."""
from __future__ import annotations

import json
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import KIT, ROOT, array_case
from omtile import spec
from omtile.arrays import via_array as va
from omtile.mapping import Arch

FAULTS_DIR = ROOT / "tests" / "faults"
ARRAY = [f for f in tomllib.loads((FAULTS_DIR / "flow.toml").read_text())["fault"] if f.get("kind") == "array"]
CASES = {c["id"]: c for c in tomllib.loads((ROOT / "tests/cases/mapping/cases.toml").read_text())["case"]}
COPY = ["src", "cells", "spec", "tests/cases/mapping"]


def run(tree: Path, args: list[str], out: Path) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(tree / "src"), PDK=KIT)
    return subprocess.run([sys.executable, "-m", "omtile.arrays.via_array", *[a.replace("{out}", str(out)) for a in args]],
                          cwd=tree, env=env, capture_output=True, text=True,
                          timeout=spec.load()["timeouts"]["flow_s"])


def apply(patch: Path, tree: Path, dry: bool = False) -> subprocess.CompletedProcess:
    return subprocess.run(["patch", "-p1", "-F0", "--batch", "--forward", *(["--dry-run"] if dry else []),
                           "-d", str(tree), "-i", str(patch)], capture_output=True, text=True)


def case_args(cid: str, out: Path) -> list[str]:
    c = CASES[cid]
    return ["--expr", c["expr"], "--order", c["order"], "--name", cid, "--out", str(out)]


# ---- sign-off of the generated arrays -------------------------------------------------------

@pytest.fixture(scope="module")
def p5(arrays_build) -> dict:
    """parity5 drawn, signed off, re-simulated and characterised once a session (conftest
    arrays_build: python -m omtile.arrays.report)."""
    return array_case(arrays_build, "parity5")


@pytest.fixture(scope="module")
def p8(arrays_build) -> dict:
    """parity8, the same."""
    return array_case(arrays_build, "parity8")


def _check_signoff(cid: str, p: subprocess.CompletedProcess, r: dict):
    assert r, p.stdout + p.stderr
    assert r["drc"]["violations"] == 0 and r["drc"]["verdict"] == "pass"
    assert r["lvs"]["verdict"] == "pass" and r["lvs"]["log_match"]
    lo = r["layout"]
    n = CASES[cid]["plbs"]
    assert (lo["rows"], lo["cols"]) == (n, 1)
    assert lo["height_um"] == pytest.approx(n * spec.load()["template"]["pitch_y"])
    # one configuration via site per set point of the map: 3 a PLB and the output point
    assert lo["configuration_points"] == 3 * n + 1
    # every row carries its input's select pair; the bottom row the constant data pair too
    pairs = {rp["row"]: set(rp["pairs"]) for rp in lo["row_plans"]}
    assert pairs == {r_: ({f"in{r_}"} | ({"cd"} if r_ == n - 1 else set())) for r_ in range(n)}
    # the pin column: one line per input, the phase pin, VDD, VSS, left to right at m2_pitch;
    # the reference's subcircuit has exactly those ports and the output pair (no constant port)
    ins = CASES[cid]["order"].split(",")
    s = spec.load()
    names = ins + [s["array_layout"]["phase_pin"], "VDD", "VSS"]
    assert [n_ for n_, _ in lo["pin_column"]] == names
    assert [x_ for _, x_ in lo["pin_column"]] == pytest.approx([(j + 0.5) * s["template"]["m2_pitch"] for j in range(len(names))])
    head = next(ln for ln in Path(r["reference"]).read_text().splitlines() if ln.startswith(f".SUBCKT {cid}_array "))
    assert head.split()[2:] == ins + [s["array_layout"]["phase_pin"], cid, cid + "_bar", "VDD", "VSS"]
    assert not [c for c in r["causes"] if c.startswith(("DRC", "LVS"))]


def test_parity5_array_drc_and_lvs(p5):
    _check_signoff("parity5", p5["proc"], p5["res"])


def test_parity8_array_drc_and_lvs(p8):
    _check_signoff("parity8", p8["proc"], p8["res"])


def _check_resimulation(cid: str, case: dict):
    """Every vector at every corner, in both passes; the checking pass at the phases derived
    from the measuring pass; each vector agrees with Icarus in both phases."""
    p, r = case["proc"], case["res"]
    assert r and not [c for c in r["causes"] if c.startswith(("DRC", "LVS", "re-simulation"))], p.stdout[-3000:] + p.stderr[-3000:]
    sm = r["sim"]
    a = spec.load()["array_sim"]
    n = len(CASES[cid]["order"].split(","))
    assert sm["verdict"] == "pass" and not sm["problems"]
    assert sorted(sm["vectors"]) == list(range(1 << n)) and sm["vectors"] != sorted(sm["vectors"])
    ph = sm["phases"]
    assert ph["derived"]
    for kind, key in (("swing_ps", "ev_ns"), ("pre_discharge_ps", "pre_ns")):
        worst = sm["measure"]["corners"][a["derive_corner"]]["figures"][kind]["worst"]
        assert worst * (1 + a["margin"]) * 1e-3 < ph[key] <= worst * (1 + a["margin"]) * 1e-3 + 1 + a["phase_grid_ns"]
    assert sm["check"]["phases_ns"] == {"pre": ph["pre_ns"], "ev": ph["ev_ns"]}
    assert sorted(sm["check"]["corners"]) == sorted(a["corners"])
    for tag, corners in (("measure", [a["derive_corner"]]), ("check", a["corners"])):
        assert sorted(sm[tag]["corners"]) == sorted(corners)
        for c in sm[tag]["corners"].values():
            rows = c["rows"]
            assert sorted(x["vector"] for x in rows) == list(range(1 << n))
            assert all(x["agree"] and x["PRE"]["agree"] and x["EVAL"]["agree"] for x in rows)
            for kind in ("eval_delay_ps", "swing_ps", "pre_discharge_ps"):
                f = c["figures"][kind]
                assert f["n"] == 1 << n and 0 < f["least"] <= f["worst"]
            vdd = spec.corners()[next(k for k, v in sm[tag]["corners"].items() if v is c)]["vdd"]
            sw = spec.load()["swing"]
            assert c["figures"]["high_v"]["least"] >= sw["high_min"] * vdd
            assert c["figures"]["low_v"]["worst"] <= sw["low_max"] * vdd
    for cn, c in sm["check"]["corners"].items():
        e = c["energy_fj"]
        assert {k: e[k]["n"] for k in e} == {"pre": 1 << n, "eval": 1 << n, "cycle": 1 << n}
        assert all(0 < e[k]["min"] <= e[k]["mean"] <= e[k]["max"] and 0 <= e[k]["ned"] < 1 for k in e)
    b = sm["balance"]
    assert b["limit"] == a["balance_rel"] and len(b["pairs"]) == 1
    assert [m["pair"] for m in b["misses"]] == [x["pair"] for x in b["pairs"] if not x["ok"]]
    assert sm["extraction"]["devices"] > 0
    assert all(v and v > 0 for v in sm["extraction"]["output_net_cap_ff"].values())


def test_parity5_resimulation_agrees_with_icarus(p5):
    _check_resimulation("parity5", p5)


def test_parity8_resimulation_agrees_with_icarus(p8):
    _check_resimulation("parity8", p8)


def test_array_step_agrees_with_1ps(p5):
    """spec [array_sim] step_ps against the cells' 1 ps on one vector (after its dummy) of the
    extracted parity5 at the derive corner, at the derived phases: its evaluation delay, time
    to swing and pre-discharge time within limits resim_rel / resim_abs_ps, its charges per
    phase within resim_rel."""
    from omtile import mapping
    from omtile.arrays import array_sim
    from omtile.mapping import arraycheck
    from omtile.mapping import expr as exprmod
    sm = p5["res"]["sim"]
    a = spec.load()["array_sim"]
    assert a["step_ps"] > spec.load()["bench"]["step_ps"]
    c = CASES["parity5"]
    arch = Arch()
    funcs, order = exprmod.from_expr(c["expr"], c["order"].split(","), arch.max_inputs, "parity5")
    m = mapping.map_functions(funcs, order, "parity5", arch)
    h, pts = va._mapping_points(m)
    ports = va.top_ports(h, va.plan(h["rows"], h["cols"], pts, arch), arch)
    work = p5["out"] / "steps"
    got = arraycheck.simulate(p5["out"] / "map" / "parity5.v", "parity5", order, list(h["outputs"]), work / "icarus")
    ref_v = {(ph, k): vals for ph, k, vals in got}
    cyc = [sm["vectors"][-1], sm["vectors"][0]]
    ph = sm["phases"]
    res = array_sim.step_study(Path(sm["extraction"]["netlist"]), "parity5_array", h, ports, ref_v, cyc,
                               a["derive_corner"], ph["pre_ns"] * 1e-9, ph["ev_ns"] * 1e-9,
                               [spec.load()["bench"]["step_ps"], a["step_ps"]], work)
    rows, probs = array_sim.compare_step(res[spec.load()["bench"]["step_ps"]]["meas"], res[a["step_ps"]]["meas"])
    assert probs == [], probs
    assert {x["name"] for x in rows} == {"ed1_0", "sw1_0", "pd1_0", "qp1", "qe1"}


# ---- the re-simulation's judging, on planted measurements --------------------------------

VDD = 1.2
H1 = {"name": "f", "inputs": ["a"], "outputs": {"f": 0}}
OUTS = ["f", "f_bar"]
REF = {("PRE", 0): {"f": "0", "f_bar": "0"}, ("EVAL", 0): {"f": "0", "f_bar": "1"},
       ("PRE", 1): {"f": "0", "f_bar": "0"}, ("EVAL", 1): {"f": "1", "f_bar": "0"}}
T_PRE, T_EV = 2e-9, 4e-9


def _room():
    from omtile.arrays import array_sim
    th = spec.load()["bench"]["delay_th"]
    pt = array_sim.phase_times(T_PRE, T_EV)
    ev = T_EV - pt["ramp"] * th - pt["sample"]
    return {"ed": ev, "sw": ev, "pd": T_PRE - pt["ramp"] * (1 - th) - pt["sample"]}


def _meas(ev2_high=VDD, pre1_low=0.0, ed2=1e-9, sw2=2e-9, pd2=0.5e-9, qe1=-100e-15, qp2=-90e-15):
    """Cycles: 0 the dummy (vector 1), 1 vector 0, 2 vector 1."""
    m = {"pre1_0": pre1_low, "pre1_1": 0.0, "ev1_0": 0.0, "ev1_1": VDD,
         "pre2_0": 0.0, "pre2_1": 0.0, "ev2_0": ev2_high, "ev2_1": 0.0,
         "ed1_0": 1.1e-9, "sw1_0": 2.1e-9, "pd1_0": 0.6e-9, "ed2_0": ed2, "sw2_0": sw2, "pd2_0": pd2,
         "qp1": -80e-15, "qe1": qe1, "qp2": qp2, "qe2": -110e-15}
    return m


def _judge(m, cyc=(1, 0, 1), ref=REF):
    from omtile.arrays import array_sim
    return array_sim.judge(m, list(cyc), H1, OUTS, ref, ["a"], VDD, "typ", T_PRE, T_EV)


def _tiny_netlist(tmp: Path, ports: list[str]) -> Path:
    f = tmp / "tiny.spice"
    f.write_text(".SUBCKT tiny " + " ".join(ports) + "\n.ENDS tiny\n")
    return f


TINY_PORTS = {"inputs": {"a": ["in_a_r0"]}, "phase": ["EV_in0_r0"], "constants": {},
              "outputs": ["f", "f_bar"], "supplies": {"VDD": ["VDD"], "VSS": ["VSS"]}}


def test_deck_measures_the_rail_icarus_names_at_each_cycle(tmp_path):
    """Cycle c starts at c x (t_pre + t_ev); the evaluation delay and the time to swing look at
    the rail that rises in that cycle from the start of its evaluation, the pre-discharge time at
    the rail that rose in the cycle before from the start of its pre-discharge."""
    from omtile.arrays import array_sim
    net = _tiny_netlist(tmp_path, ["in_a_r0", "EV_in0_r0", "f", "f_bar", "VDD", "VSS"])
    cyc = [1, 0, 1]
    rises = [array_sim.rising(REF, v, H1) for v in cyc]
    assert rises == [{"f": "f"}, {"f": "f_bar"}, {"f": "f"}]
    corner = spec.corners()["typ"]
    L, names = array_sim.deck(net, "tiny", corner, H1, TINY_PORTS, cyc, rises, T_PRE, T_EV)
    T = T_PRE + T_EV
    meas = {ln.split()[2]: ln for ln in L if ln.startswith(".meas")}
    assert sorted(meas) == sorted(names)
    assert set(names) == {f"{k}{c}_{j}" for c in (1, 2) for k in ("pre", "ev") for j in (0, 1)} | \
        {f"{k}{c}_0" for c in (1, 2) for k in ("ed", "sw", "pd")} | {f"{k}{c}" for c in (1, 2) for k in ("qp", "qe")}
    td = lambda s: [float(x.split("=")[1]) for x in s.split() if x.startswith("TD=")]
    assert "TARG v(out_f_bar)" in meas["ed1_0"] and "TARG v(out_f)" in meas["ed2_0"]
    assert "TARG v(out_f_bar)" in meas["sw1_0"] and "TARG v(out_f)" in meas["sw2_0"]
    assert "TARG v(out_f)" in meas["pd1_0"] and "TARG v(out_f_bar)" in meas["pd2_0"]
    assert td(meas["ed2_0"]) == pytest.approx([2 * T + T_PRE] * 2)
    assert td(meas["pd2_0"]) == pytest.approx([2 * T] * 2)
    assert "RISE=1" in meas["ed2_0"] and "FALL=1" in meas["pd2_0"]
    sw = spec.load()["swing"]
    assert f"VAL={sw['high_min'] * corner['vdd']:.6g} " in meas["sw2_0"]
    assert f"VAL={sw['low_max'] * corner['vdd']:.6g} " in meas["pd2_0"]
    assert f"FROM={2 * T:.6e} TO={2 * T + T_PRE:.6e}" in meas["qp2"]
    assert f"FROM={2 * T + T_PRE:.6e} TO={3 * T:.6e}" in meas["qe2"]
    tran = next(ln for ln in L if ln.startswith(".tran"))
    step = spec.load()["array_sim"]["step_ps"]
    assert tran == f".tran {step}p {3 * T:.6e} 0 {step}p"
    x1 = next(ln for ln in L if ln.startswith("X1 "))
    assert x1.split() == ["X1", "x_a", "ev", "out_f", "out_f_bar", "vdd", "0", "tiny"]


def test_deck_on_a_netlist_without_a_port_cannot_run(tmp_path):
    from omtile.arrays import array_sim
    from omtile.signoff.kit import SignoffError
    net = _tiny_netlist(tmp_path, ["in_a_r0", "f", "f_bar", "VDD", "VSS"])
    rises = [array_sim.rising(REF, v, H1) for v in (1, 0)]
    with pytest.raises(SignoffError, match="lacks the ports"):
        array_sim.deck(net, "tiny", spec.corners()["typ"], H1, TINY_PORTS, [1, 0], rises, T_PRE, T_EV)


def test_resimulation_judge_swing_limits_and_one_failing_vector():
    sw = spec.load()["swing"]
    hi, lo = sw["high_min"] * VDD, sw["low_max"] * VDD
    eps = 1e-4
    rows, probs = _judge(_meas(hi + eps, lo - eps))
    assert probs == [] and [x["agree"] for x in rows] == [True, True]
    rows, probs = _judge(_meas(hi - eps, lo - eps))
    assert len(probs) == 1 and probs[0].startswith("typ: vector 1 (a=1, after 0) EVAL: ngspice f=x")
    assert [x["agree"] for x in rows] == [True, False] and not rows[1]["EVAL"]["agree"] and rows[1]["PRE"]["agree"]
    rows, probs = _judge(_meas(hi + eps, lo + eps))
    assert len(probs) == 1 and probs[0].startswith("typ: vector 0 (a=0, after 1) PRE: ngspice f=x")
    assert [x["agree"] for x in rows] == [False, True]


@pytest.mark.parametrize("key", ["ed", "sw", "pd"])
def test_resimulation_judge_times_within_their_phase(key):
    """A time just inside the room its phase leaves is a figure; just past it (a later cycle's
    crossing), zero or no crossing at all, it is a problem of that vector only."""
    room = _room()[key]
    name = {"ed": "ed2", "sw": "sw2", "pd": "pd2"}[key]
    kind = {"ed": "eval_delay_ps", "sw": "swing_ps", "pd": "pre_discharge_ps"}[key]
    rows, probs = _judge(_meas(**{name: room - 1e-13}))
    assert probs == [] and rows[1][kind]["f"] == pytest.approx((room - 1e-13) * 1e12, abs=0.01)
    for bad, seen in ((room + 1e-13, "only after"), (None, "no crossing"), (0.0, "before EV")):
        rows, probs = _judge(_meas(**{name: bad}))
        assert len(probs) == 1 and probs[0].startswith("typ: vector 1 (a=1, after 0): ") and seen in probs[0], probs
        assert rows[1][kind]["f"] is None and not rows[1]["agree"] and rows[0]["agree"]
    # the rail: the one Icarus says rises (f for vector 1), for the pre-discharge the previous one (f_bar)
    rows, probs = _judge(_meas(**{name: None}))
    assert ("rail f_bar" if key == "pd" else "rail f:") in probs[0]


def test_resimulation_judge_charges():
    rows, _ = _judge(_meas())
    assert rows[0]["charge_fc"] == {"pre": 80.0, "eval": 100.0, "cycle": 180.0}
    assert rows[1]["charge_fc"] == {"pre": 90.0, "eval": 110.0, "cycle": 200.0}


@pytest.mark.parametrize("drop", ["ev2_0", "pre1_1", "sw2_0", "qe1"])
def test_resimulation_judge_missing_measurement_cannot_run(drop):
    from omtile.signoff.kit import SignoffError
    m = _meas()
    del m[drop]
    with pytest.raises(SignoffError, match=f"no measurement {drop}"):
        _judge(m)


@pytest.mark.parametrize("drop", [("EVAL", 1), ("PRE", 0)])
def test_resimulation_judge_vector_icarus_lacks_cannot_run(drop):
    from omtile.signoff.kit import SignoffError
    ref = dict(REF)
    del ref[drop]
    with pytest.raises(SignoffError, match="Icarus gives no"):
        _judge(_meas(), ref=ref)


def test_resimulation_judge_icarus_not_dual_rail_cannot_run():
    from omtile.signoff.kit import SignoffError
    ref = dict(REF)
    ref[("EVAL", 1)] = {"f": "1", "f_bar": "1"}
    with pytest.raises(SignoffError, match="not dual-rail"):
        _judge(_meas(), ref=ref)


def test_worst_and_least_keep_their_labels_in_both_orders():
    from omtile.arrays import array_sim
    from omtile.signoff.kit import SignoffError
    for vals, labs in (([1.0, 3.0, 2.0], ["a", "b", "c"]), ([2.0, 3.0, 1.0], ["c", "b", "a"])):
        w = array_sim.worst_least(vals, labs)
        assert (w["worst"], w["worst_at"], w["least"], w["least_at"]) == (3.0, "b", 1.0, "a")
    with pytest.raises(SignoffError):
        array_sim.worst_least([], [])


def _row(v, u, ed, sw, pd, q=(80.0, 100.0), hi=1.1, lo=0.01):
    """Vector v after u; f rises in evaluation (at hi), f_bar and both pre-discharge rails at lo."""
    low = {"icarus": {"f": "0", "f_bar": "0"}, "volts": {"f": lo, "f_bar": lo}}
    return {"vector": v, "previous": u, "eval_delay_ps": {"f": ed}, "swing_ps": {"f": sw},
            "pre_discharge_ps": {"f": pd}, "charge_fc": {"pre": q[0], "eval": q[1], "cycle": q[0] + q[1]},
            "PRE": low, "EVAL": {"icarus": {"f": "1", "f_bar": "0"}, "volts": {"f": hi, "f_bar": lo}}}


def test_figures_and_derived_phases_in_both_orders():
    """The worst of each time (not the least, not the last) sets the phase: the same rows in
    both orders give the same figures and phases."""
    from omtile.arrays import array_sim
    a = spec.load()["array_sim"]
    rows = [_row(0, 1, 1000.0, 3000.0, 500.0, hi=1.1, lo=0.02), _row(1, 0, 1500.0, 2000.0, 900.0, hi=1.15, lo=0.01)]
    for rr in (rows, rows[::-1]):
        f = array_sim.figures(rr, H1)
        assert (f["high_v"]["least"], f["high_v"]["least_at"]) == (1.1, "vector 0 after 1 EVAL f")
        assert (f["high_v"]["worst"], f["high_v"]["worst_at"]) == (1.15, "vector 1 after 0 EVAL f")
        assert (f["low_v"]["worst"], f["low_v"]["worst_at"]) == (0.02, "vector 0 after 1 PRE f")
        assert (f["low_v"]["least"], f["low_v"]["least_at"]) == (0.01, "vector 1 after 0 PRE f")
        assert (f["eval_delay_ps"]["worst"], f["eval_delay_ps"]["worst_at"]) == (1500.0, "vector 1 after 0")
        assert (f["eval_delay_ps"]["least"], f["eval_delay_ps"]["least_at"]) == (1000.0, "vector 0 after 1")
        assert (f["swing_ps"]["worst"], f["swing_ps"]["least"]) == (3000.0, 2000.0)
        assert (f["pre_discharge_ps"]["worst"], f["pre_discharge_ps"]["least"]) == (900.0, 500.0)
        d = array_sim.derive(rr, H1)
        pt = array_sim.phase_times(0.0, 0.0)
        th = spec.load()["bench"]["delay_th"]
        g = a["phase_grid_ns"]
        ev = (3000e-12 * (1 + a["margin"]) + pt["ramp"] * th + pt["sample"]) * 1e9
        pre = (900e-12 * (1 + a["margin"]) + pt["ramp"] * (1 - th) + pt["sample"]) * 1e9
        assert d["ev_ns"] == pytest.approx(math.ceil(ev / g) * g)
        assert d["pre_ns"] == pytest.approx(math.ceil(pre / g) * g)
        assert d["ev_ns"] - g < ev <= d["ev_ns"] and d["pre_ns"] - g < pre <= d["pre_ns"]


def test_phase_grid_just_either_side_of_a_step():
    from omtile.arrays import array_sim
    assert array_sim.ceil_grid(2.0, 0.5) == 2.0
    assert array_sim.ceil_grid(2.0 + 1e-6, 0.5) == 2.5
    assert array_sim.ceil_grid(2.0 - 1e-6, 0.5) == 2.0


def test_no_phase_from_a_vector_without_a_figure():
    from omtile.arrays import array_sim
    from omtile.signoff.kit import SignoffError
    rows = [_row(0, 1, 1000.0, 3000.0, 500.0), _row(1, 0, 1500.0, None, 900.0)]
    with pytest.raises(SignoffError, match=r"no phases derived: vectors \[1\]"):
        array_sim.derive(rows, H1)
    with pytest.raises(SignoffError, match="no phases derived"):
        array_sim.derive([], H1)


def test_energy_spread_in_both_orders():
    from omtile.arrays import array_sim
    rows = [_row(0, 1, 1.0, 1.0, 1.0, (80.0, 100.0)), _row(1, 0, 1.0, 1.0, 1.0, (60.0, 150.0))]
    for rr in (rows, rows[::-1]):
        e = array_sim.energies(rr, VDD)
        assert (e["eval"]["max"], e["eval"]["max_at"]) == (pytest.approx(150.0 * VDD), "vector 1 after 0")
        assert (e["eval"]["min"], e["eval"]["min_at"]) == (pytest.approx(100.0 * VDD), "vector 0 after 1")
        assert e["eval"]["ned"] == pytest.approx(50.0 / 150.0)
        assert e["eval"]["nsd"] == pytest.approx(25.0 / 125.0)
        assert e["pre"]["ned"] == pytest.approx(20.0 / 80.0)
        assert (e["cycle"]["max"], e["cycle"]["min"]) == (pytest.approx(210.0 * VDD), pytest.approx(180.0 * VDD))


@pytest.mark.parametrize("co, cb", [(1.0, 1.0), (1.0, 0.9901), (0.9901, 1.0)])
def test_balance_inside_the_limit_both_orders(co, cb):
    from omtile.arrays import array_sim
    b = array_sim.judge_balance({"f": co, "f_bar": cb}, H1, 0.01)
    assert b["misses"] == [] and b["pairs"][0]["ok"]


@pytest.mark.parametrize("co, cb", [(1.0, 0.9899), (0.9899, 1.0)])
def test_balance_just_past_the_limit_is_listed_both_orders(co, cb):
    from omtile.arrays import array_sim
    b = array_sim.judge_balance({"f": co, "f_bar": cb}, H1, 0.01)
    assert len(b["misses"]) == 1
    ms = b["misses"][0]
    assert ms["pair"] == ["f", "f_bar"] and ms["c_ff"] == [co, cb] and ms["mismatch"] == pytest.approx(0.0101)
    assert f"C(f) = {co:.4f} fF, C(f_bar) = {cb:.4f} fF" in ms["text"]


def test_balance_of_two_pairs_lists_only_the_one_that_misses():
    from omtile.arrays import array_sim
    h = {"outputs": {"f": 0, "g": 0}}
    b = array_sim.judge_balance({"f": 1.0, "f_bar": 1.0, "g": 1.0, "g_bar": 1.2}, h, 0.01)
    assert [m["pair"] for m in b["misses"]] == [["g", "g_bar"]]


@pytest.mark.parametrize("caps", [{"f": 1.0}, {"f": 1.0, "f_bar": None}, {"f": 0.0, "f_bar": 0.0}])
def test_balance_without_a_figure_cannot_run(caps):
    from omtile.arrays import array_sim
    from omtile.signoff.kit import SignoffError
    with pytest.raises(SignoffError):
        array_sim.judge_balance(caps, H1, 0.01)


@pytest.mark.parametrize("factor, ok", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_step_comparison_limits_both_sides(factor, ok):
    """A time of 1 ns: resim_rel (5 %) is larger than resim_abs_ps; a charge: resim_rel."""
    from omtile.arrays import array_sim
    lim = spec.limits()
    assert lim["resim_rel"] * 1000 > lim["resim_abs_ps"]
    ref = {"ed1_0": 1e-9, "qe1": -100e-15}
    for k in ref:
        got = dict(ref, **{k: ref[k] * factor})
        rows, probs = array_sim.compare_step(ref, got)
        assert (probs == []) == ok, (k, probs)
        if not ok:
            assert len(probs) == 1 and probs[0].startswith(f"{k}:")


def test_step_comparison_absolute_floor_both_sides():
    from omtile.arrays import array_sim
    ab = spec.limits()["resim_abs_ps"] * 1e-12
    ref = {"ed1_0": 10e-12}                     # 5 % of 10 ps is below the 2 ps floor
    assert array_sim.compare_step(ref, {"ed1_0": 10e-12 + ab * 0.99})[1] == []
    assert len(array_sim.compare_step(ref, {"ed1_0": 10e-12 - ab * 1.01})[1]) == 1


def test_step_comparison_garbled_input():
    from omtile.arrays import array_sim
    from omtile.signoff.kit import SignoffError
    with pytest.raises(SignoffError, match="no measurement sw1_0"):
        array_sim.compare_step({"ed1_0": 1e-9, "sw1_0": 2e-9}, {"ed1_0": 1e-9})
    with pytest.raises(SignoffError, match="holds no times"):
        array_sim.compare_step({"pre1_0": 0.0}, {"pre1_0": 0.0})
    assert array_sim.compare_step({"ed1_0": 1e-9}, {"ed1_0": None})[1] == ["ed1_0: no crossing (larger step)"]


def test_resimulation_vectors_are_a_seeded_permutation_in_chunks():
    from omtile.arrays import array_sim
    v = array_sim.vectors(5, 1)
    assert sorted(v) == list(range(32)) and v != sorted(v)
    assert v == array_sim.vectors(5, 1) and v != array_sim.vectors(5, 2)
    ch = array_sim.split(v, 3)
    assert [len(c["vectors"]) for c in ch] == [10, 11, 11]
    assert sum((c["vectors"] for c in ch), []) == v
    assert [c["dummy"] for c in ch] == [v[-1], v[9], v[20]]
    assert len(array_sim.split(v[:2], 4)) == 2


def test_ngspice_failed_crossing_is_none_only_where_allowed(tmp_path):
    """ngspice's "Error: measure ..." of a crossing it does not find: None where the bench
    allows it, an error elsewhere; a measurement neither printed nor failed raises."""
    from omtile.signoff import sim
    from omtile.signoff.kit import SignoffError
    deck = ["* rc", "V1 a 0 PWL(0 0 1n 0 1.1n 1)", "R1 a b 1k", "C1 b 0 1p", ".tran 10p 5n",
            ".meas tran ok TRIG v(a) VAL=0.5 RISE=1 TARG v(b) VAL=0.5 RISE=1",
            ".meas tran never TRIG v(a) VAL=0.5 RISE=1 TARG v(b) VAL=1.5 RISE=1"]
    text = sim.ngspice(deck, tmp_path / "a", "rc", meas_may_fail={"never"})
    m = sim.parse_meas(text, ["ok", "never"], failed_ok=True)
    assert m["never"] is None and 0.5e-9 < m["ok"] < 1.5e-9
    with pytest.raises(SignoffError, match="never"):
        sim.parse_meas(text, ["ok", "never"])
    with pytest.raises(SignoffError, match="missing"):
        sim.parse_meas(text, ["ok", "never", "absent"], failed_ok=True)
    with pytest.raises(SignoffError, match="reported errors"):
        sim.ngspice(deck, tmp_path / "b", "rc")


# ---- the planted fault: a deleted via --------------------------------------------------------

def test_array_fault_table_and_patch():
    assert [f["id"] for f in ARRAY] == ["array-via-deleted"]
    for f in ARRAY:
        for k in ("id", "what", "patch", "args", "expect"):
            assert f.get(k), (f.get("id"), k)
        head = (FAULTS_DIR / f["patch"]).read_text().splitlines()[:2]
        assert any("DELIBERATE TEST BUG" in ln for ln in head), f["patch"]
        assert apply(FAULTS_DIR / f["patch"], ROOT, dry=True).returncode == 0, "patch does not apply with -F0"
    assert sorted(str(p.relative_to(FAULTS_DIR)) for p in (FAULTS_DIR / "array").glob("*.patch")) == \
        sorted(f["patch"] for f in ARRAY)


@pytest.mark.parametrize("f", ARRAY, ids=[f["id"] for f in ARRAY])
def test_array_fault_clean_tree_passes(f, tmp_path):
    p = run(ROOT, f["args"], tmp_path / "out")
    assert p.returncode == 0, p.stdout + p.stderr
    assert f["expect"] not in p.stdout + p.stderr


@pytest.mark.parametrize("f", ARRAY, ids=[f["id"] for f in ARRAY])
def test_array_fault_is_caught(f, tmp_path):
    tree = tmp_path / "tree"
    for d in COPY:
        shutil.copytree(ROOT / d, tree / d, ignore=shutil.ignore_patterns("__pycache__"))
    p = apply(FAULTS_DIR / f["patch"], tree)
    assert p.returncode == 0, p.stdout + p.stderr
    r = run(tree, f["args"], tmp_path / "out")
    lines = r.stderr.strip().splitlines()
    assert r.returncode == 1, r.stdout + r.stderr
    assert len(lines) == 1 and f["expect"] in lines[0], r.stderr
    res = json.loads((tmp_path / "out" / "parity5_array.json").read_text())
    assert res["drc"]["violations"] == 0 and res["lvs"]["verdict"] == "fail"


# ---- inputs that cannot run ------------------------------------------------------------------

def test_missing_via_map_cannot_run(tmp_path):
    p = run(ROOT, ["--vias", str(tmp_path / "none.vias")] + case_args("parity5", tmp_path / "out"), tmp_path / "out")
    assert p.returncode == 2 and "none.vias" in p.stderr and "cannot read" in p.stderr
    assert not (tmp_path / "out" / "parity5_array.gds").exists()


@pytest.mark.parametrize("damage, expect", [
    (lambda s: s.replace("via 2 0 A_dx", "via 2 0 A_zz"), "unknown configuration point 'A_zz'"),
    (lambda s: s.replace("via 2 0 A_dx", "via 2 A_dx"), "not a via line"),
    (lambda s: s.replace("via 2 0 A_dx", "via 9 0 A_dx"), "outside the 5 x 1 region"),
    (lambda s: s.replace("omtile-vias 1", "omtile-vias 2"), "not an omtile-vias 1 file"),
    (lambda s: s.replace("inputs a b c d e", "inputs a b c e d"), "not the mapping's"),
    (lambda s: "", "not an omtile-vias 1 file"),
])
def test_garbled_via_map_cannot_run(damage, expect, tmp_path):
    bad = tmp_path / "bad.vias"
    bad.write_text(damage((ROOT / "tests/cases/mapping/golden/parity5.vias").read_text()))
    args = ["--vias", str(bad)] + case_args("parity5", tmp_path / "out")
    p = run(ROOT, args, tmp_path / "out")
    assert p.returncode == 2, p.stdout + p.stderr
    assert expect in p.stderr and len(p.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "out" / "parity5_array.gds").exists()


# ---- the plan: tracks of a row, points without a via site ------------------------------------

def _pts(row_points: dict[int, list[str]]) -> dict:
    return {(r, 0): set(v) for r, v in row_points.items()}


def test_row_pairs_at_the_track_limit_on_both_sides():
    a = Arch()
    # a bottom row (no below link): two pairs fit, three do not
    va.plan(2, 1, _pts({1: ["S_in0", "A_c"]}), a)
    with pytest.raises(va.ArrayError, match=r"row 1: 3 global pairs \(cd, cs, in0\)"):
        va.plan(2, 1, _pts({1: ["S_in0", "S_c", "A_c"]}), a)
    # a row with the below link: one pair fits, two do not
    va.plan(2, 1, _pts({0: ["S_in0", "A_d"]}), a)
    with pytest.raises(va.ArrayError, match=r"row 0: 2 global pairs \(cd, in0\)"):
        va.plan(2, 1, _pts({0: ["S_in0", "A_c"]}), a)
    # the same limit in a mirrored row (layout row 1 of 3 rows: mapping row 1)
    va.plan(3, 1, _pts({1: ["S_in0", "A_d"]}), a)
    with pytest.raises(va.ArrayError, match=r"row 1: 2 global pairs"):
        va.plan(3, 1, _pts({1: ["S_in1", "S_in0"]}), a)


def test_pairs_take_adjacent_tracks_and_rows_differ_by_mirror():
    a = Arch()
    ps = va.plan(3, 1, _pts({0: ["S_in2"], 1: ["S_in1"], 2: ["S_in0", "A_c"]}), a)
    for rp in ps:
        for kt, kf in rp.slots.values():
            assert kf == kt + 1
    used = lambda rp: {k for s in rp.slots.values() for k in s}
    lay = spec.load()["array_layout"]
    out_abs = lambda rp: {(lay["tracks"] + 1 - k) if rp.mirrored else k for k in lay["out_tracks"]}
    for rp in ps:
        assert not used(rp) & out_abs(rp)
        if rp.below:
            assert not used(rp) & set(lay["below_tracks"])
    assert [rp.mirrored for rp in ps] == [False, True, False]


def test_columns_at_the_driver_load_on_both_sides():
    a = Arch()
    most = spec.load()["drivers"]["load_plbs"]
    va.plan(1, most, _pts({0: ["S_in0", "A_c"]}), a)
    with pytest.raises(va.ArrayError, match=f"{most + 1} columns"):
        va.plan(1, most + 1, _pts({0: ["S_in0", "A_c"]}), a)


def test_point_without_a_via_site_is_refused():
    with pytest.raises(va.ArrayError, match=r"PLB \(0, 0\): point B_r .* no via site"):
        va.plan(1, 2, {(0, 0): {"S_in0", "B_r", "A_c"}}, Arch())
    with pytest.raises(va.ArrayError, match="bottom row"):
        va.plan(1, 1, {(0, 0): {"S_in0", "A_d"}}, Arch())


def test_reference_is_written_from_the_mapping_not_the_via_map(tmp_path):
    """The netlist of the clean mapping and the drawing of a damaged via map differ: the
    reference connects B of PLB (3, 0) to the PLB below, the damaged map leaves it open."""
    from omtile import mapping
    from omtile.mapping import expr as exprmod

    a = Arch()
    funcs, order = exprmod.from_expr(CASES["parity5"]["expr"], CASES["parity5"]["order"].split(","), a.max_inputs, "parity5")
    m = mapping.map_functions(funcs, order, "parity5", a)
    h, pts = va._mapping_points(m)
    cdl = {n: ROOT / "cells" / n / f"{n}.cdl" for n in ("omtile_plb", "omtile_drvs", "omtile_drvd", "omtile_edge")}
    ref = va.reference(h, pts, a, cdl, tmp_path / "ref.cdl", "parity5_array").read_text()
    line = next(ln for ln in ref.splitlines() if ln.startswith("XP3_0 "))
    # ports A Abar B Bbar S Sbar O Obar VDD VSS: A_dx and B_d from PLB (4, 0)
    assert line.split()[1:5] == ["o_4_0_f", "o_4_0_t", "o_4_0_t", "o_4_0_f"]
    assert "parity5 parity5_bar" in next(ln for ln in ref.splitlines() if ln.startswith("XP0_0 "))


# ---- geometry of the drawing: R1 pairs, vias where the map says -----------------------------

def _draw(tmp: Path, vias: Path | None = None) -> tuple[dict, "object"]:
    import klayout.db as kdb
    args = case_args("parity5", tmp) + ["--no-signoff"] + (["--vias", str(vias)] if vias else [])
    p = run(ROOT, args, tmp)
    assert p.returncode == 0, p.stdout + p.stderr
    ly = kdb.Layout()
    ly.read(str(tmp / "parity5_array.gds"))
    return ly, ly.top_cell()


def _layer(ly, cell, name):
    import klayout.db as kdb
    from omtile import tech
    li = ly.find_layer(*tech.layer(name))
    r = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
    r.merge()
    return r


def test_global_pairs_are_adjacent_tracks_of_equal_length(tmp_path):
    """R1: each global pair's true and complement Metal3 tracks, read back from the GDS, lie on
    adjacent tracks and span the same x range (from the driver's Y pin to the last column)."""
    from omtile.mapping import readers
    ly, top = _draw(tmp_path / "out")
    lay, t = spec.load()["array_layout"], spec.load()["template"]
    m3 = _layer(ly, top, lay["track_layer"])
    h, pts = readers.read_vias(tmp_path / "out" / "map" / "parity5.vias", Arch())
    plans = va.plan(h["rows"], h["cols"], pts, Arch())
    dbu = ly.dbu
    n_pairs = 0
    for rp in plans:
        for q, (kt, kf) in rp.slots.items():
            spans = []
            for k in (kt, kf):
                y = rp.L * t["pitch_y"] + k * lay["track_pitch"]
                hit = [p.bbox() for p in m3.each() if p.bbox().bottom * dbu < y < p.bbox().top * dbu
                       and p.bbox().width() * dbu > t["pitch_x"]]
                assert len(hit) == 1, (rp.r, q, k, hit)
                spans.append((hit[0].left, hit[0].right, (hit[0].bottom + hit[0].top) / 2 * dbu))
            assert spans[0][:2] == spans[1][:2], (rp.r, q, spans)
            assert abs(abs(spans[0][2] - spans[1][2]) - lay["track_pitch"]) < 1e-6
            n_pairs += 1
    assert n_pairs == 6                        # five select pairs and the constant data pair


def test_deleted_via_removes_exactly_its_two_vias(tmp_path):
    """The drawing follows the via map: deleting `via 3 0 B_d` from the map removes the two
    Via2 of PLB (3, 0)'s B and Bbar risers on the below link, and nothing else."""
    bad = tmp_path / "bad.vias"
    bad.write_text((ROOT / "tests/cases/mapping/golden/parity5.vias").read_text().replace("via 3 0 B_d\n", ""))
    ly1, top1 = _draw(tmp_path / "clean")
    ly2, top2 = _draw(tmp_path / "bad", bad)
    for name in ("Via1", "Via3", "Metal2", "Metal3", "Metal4"):
        assert (_layer(ly1, top1, name) ^ _layer(ly2, top2, name)).is_empty(), name
    diff = _layer(ly1, top1, "Via2") - _layer(ly2, top2, "Via2")
    assert (_layer(ly2, top2, "Via2") - _layer(ly1, top1, "Via2")).is_empty()
    boxes = sorted(p.bbox() for p in diff.each())
    assert len(boxes) == 2
    t, lay = spec.load()["template"], spec.load()["array_layout"]
    dbu = ly1.dbu
    xs = sorted(round((b.left + b.right) / 2 * dbu, 3) for b in boxes)
    # x of PLB column 0: the PLB instances of the drawing
    col0 = min(i.trans.disp.x for i in top1.each_inst() if i.cell.name == "omtile_plb") * dbu
    assert xs == [round(col0 + lay["risers"]["B"] * t["m2_pitch"], 3),
                  round(col0 + t["pitch_x"] - lay["risers"]["B"] * t["m2_pitch"], 3)]
    # both in layout row 1 (mapping row 3 of 5), on its below-link tracks
    ys = sorted(round((b.bottom + b.top) / 2 * dbu, 3) for b in boxes)
    assert ys == sorted(round(1 * t["pitch_y"] + k * lay["track_pitch"], 3) for k in lay["below_tracks"])
