"""The tile step energy (omtile.signoff.energy): spread figures, the edge-order gate, the
cross-check, missing and garbled inputs, and (ngspice) the broken edge order against the ordered one.

The simulated tests run the drivers' schematics (cells/<name>/<name>.cdl as kit device calls)
and the PLB's schematic, at typ: the drivers' bench (about 15 s) and the 64-code PLB bench in
both orders (16 runs side by side, about a minute on 8 cores)."""
from __future__ import annotations

import math
import statistics
from pathlib import Path

import pytest

from omtile import flow, spec
from omtile.signoff import energy as E
from omtile.signoff import sim
from omtile.signoff.kit import SignoffError

ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------------------------------------
# NED / NSD


@pytest.mark.parametrize("order", [1, -1])
def test_ned_nsd_on_unequal_inputs_in_both_orders(order):
    vals = [2.0, 4.0, 3.0, 1.0][::order]
    labels = ["a", "b", "c", "d"][::order]
    s = E.spread(vals, labels)
    assert s["max"] == 4.0 and s["max_at"] == "b"
    assert s["min"] == 1.0 and s["min_at"] == "d"
    assert s["ned"] == pytest.approx(0.75)            # (4 - 1) / 4, not (4 - 1) / 1
    assert s["nsd"] == pytest.approx(statistics.pstdev([1, 2, 3, 4]) / 2.5)
    assert E.ned(vals) == pytest.approx(0.75)


def test_ned_of_equal_values_is_zero_and_of_nothing_raises():
    assert E.ned([3.0, 3.0]) == 0 and E.nsd([3.0, 3.0]) == 0
    with pytest.raises(SignoffError):
        E.ned([])
    with pytest.raises(SignoffError):
        E.nsd([-1.0, -2.0])


# ---------------------------------------------------------------------------------------------
# edge-order margins


def _row(role, px, x, pre_ps, eval_ps):
    cell = spec.load()["drivers"][role]
    return {"role": role, "cell": cell, "px": px, "x": x, "rails": {"pre": "Y", "eval": "Ybar"},
            "crossing_ps": {"pre": pre_ps, "eval": eval_ps}}


def _rows(eval_margin, pre_margin):
    """Select rails fall at 100 / 120 ps in evaluation; data rails rise at 120 + eval_margin and
    later. Data rails fall at 50 / 60 ps in pre-discharge; select rails rise at 60 + pre_margin."""
    return [_row("select", 0, 0, 60 + pre_margin + 5, 100.0), _row("select", 1, 1, 60 + pre_margin, 120.0),
            _row("data", 0, 1, 50.0, 120 + eval_margin), _row("data", 1, 0, 60.0, 120 + eval_margin + 30)]


@pytest.mark.parametrize("phase", ["eval", "pre"])
def test_margin_just_past_the_limit_on_each_side(phase):
    lim = spec.load()["drivers"]["edge_margin_min_ps"]
    eps = 0.01
    for delta, ok in ((-eps, False), (eps, True)):
        m = lim + delta
        rows = _rows(m, 50.0) if phase == "eval" else _rows(50.0, m)
        out, problems = E.judge_margins({"typ": rows}, lim)
        assert out["typ"][phase]["margin_ps"] == pytest.approx(m)
        assert out["typ"][phase]["ok"] is ok
        assert bool(problems) is (not ok)
        if not ok:
            p = problems[0]
            name = E.PHASE_NAME[phase]
            assert p.startswith(f"typ: {name}:")
            # both rails and both crossing times named
            if phase == "eval":
                assert "omtile_drvs rail Ybar (X 1->1) falls through low_max at 120.00 ps" in p
                assert f"omtile_drvd rail Ybar (X 0->1) rises through low_max at {120 + m:.2f} ps" in p
            else:
                assert "omtile_drvd rail Y (X 1->0) falls through low_max at 60.00 ps" in p
                assert f"omtile_drvs rail Y (X 1->1) rises through low_max at {60 + m:.2f} ps" in p


def test_worst_pair_is_found_in_either_row_order():
    rows = _rows(-7.0, 20.0)
    for rr in (rows, rows[::-1]):
        out, problems = E.judge_margins({"typ": rr}, 0.0)
        assert out["typ"]["eval"]["margin_ps"] == pytest.approx(-7.0)
        assert out["typ"]["pre"]["margin_ps"] == pytest.approx(20.0)
        assert len(problems) == 1


def test_one_corner_failing_is_named():
    out, problems = E.judge_margins({"typ": _rows(10.0, 10.0), "slow": _rows(-3.0, 10.0)}, 0.0)
    assert out["typ"]["eval"]["ok"] and out["typ"]["pre"]["ok"]
    assert not out["slow"]["eval"]["ok"] and out["slow"]["pre"]["ok"]
    assert len(problems) == 1 and problems[0].startswith("slow: evaluation:")
    out, problems = E.judge_margins({"typ": _rows(10.0, -3.0), "slow": _rows(10.0, 10.0)}, 0.0)
    assert len(problems) == 1 and problems[0].startswith("typ: pre-discharge:")


# ---------------------------------------------------------------------------------------------
# codes, netlists


def test_code_sequence_covers_every_pair_once_and_chunks_keep_their_history():
    seq = E.code_sequence()
    pairs = list(zip(seq, seq[1:]))
    assert sorted(pairs) == [(a, b) for a in range(8) for b in range(8)]
    ch = E.chunks()
    assert len(ch) == E.cfg()["chunks"]
    got = [p for c in ch for p in zip(c, c[1:])]
    assert got == pairs
    assert {tuple(sorted(E.code_bits(c))) for c in range(8)} == {("A", "B", "S")}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SignoffError, match=r"omtile_\w+_pex\.spice is missing"):
        E.netlists(tmp_path)
    with pytest.raises(SignoffError, match=r"_pex\.spice is missing"):
        E.report(tmp_path, tmp_path / "w")
    # through the flow's tile step: an error, never a pass
    rc = flow.run_steps(["energy"], tmp_path)
    assert rc == 1
    import json
    r = json.loads((tmp_path / "results" / "tile" / "energy.json").read_text())
    assert r["verdict"] == "error" and "_pex.spice is missing" in r["error"]


def test_missing_driver_netlist_is_named(tmp_path):
    # the PLB's and the data driver's extraction present, the select driver's missing
    for role in ("plb", "data"):
        cell = E.cells()[role]
        p = E.pex_netlist(tmp_path, cell)
        p.parent.mkdir(parents=True)
        p.write_text(f".SUBCKT {cell}\n.ENDS\n")
    sel = E.cells()["select"]
    with pytest.raises(SignoffError, match=str(E.pex_netlist(tmp_path, sel))):
        E.netlists(tmp_path)


def test_cdl_to_spice(tmp_path):
    cdl = ROOT / "cells" / "omtile_drvs" / "omtile_drvs.cdl"
    out = E.cdl_to_spice(cdl, tmp_path / "s.spice")
    t = out.read_text().splitlines()
    devs = [ln.strip() for ln in cdl.read_text().splitlines() if ln.strip()[:1].upper() == "M"]
    assert devs and [ln for ln in t if ln.startswith("X")] == ["X" + d for d in devs]   # same W, L, m, ng
    t = "\n".join(t)
    assert ".PININFO" not in t and sim.subckt_ports(out, "omtile_drvs") == ["X", "EV", "Y", "Ybar", "VDD", "VSS"]
    bad = tmp_path / "bad.cdl"
    bad.write_text(".SUBCKT c A B\nR1 A B 1k\n.ENDS\n")
    with pytest.raises(SignoffError, match="not a device"):
        E.cdl_to_spice(bad, tmp_path / "b.spice")
    bad.write_text(".SUBCKT c A B\nM1 A B A A nch w=1u l=1u\n.ENDS\n")
    with pytest.raises(SignoffError, match="model nch"):
        E.cdl_to_spice(bad, tmp_path / "b.spice")


# ---------------------------------------------------------------------------------------------
# garbled measurement / dump, cross-check


def _fake_run(monkeypatch, text: str, dump: str):
    def fake(deck, run_dir, name, timeout=None):
        Path(run_dir).mkdir(parents=True, exist_ok=True)
        (Path(run_dir) / E.WRDATA).write_text(dump)
        return text
    monkeypatch.setattr(sim, "ngspice", fake)


def test_garbled_measurement_fails(monkeypatch, tmp_path):
    dump = "time v(a)\n0 0\n1e-9 1\n2e-9 1\n"
    _fake_run(monkeypatch, "q_1 = 1.0e-15\nq_2 = garbled\n", dump)
    with pytest.raises(SignoffError, match="q_2"):
        E._run([], tmp_path, "x", ["v(a)"], 2e-9, ["q_1", "q_2"])
    _fake_run(monkeypatch, "q_1 = 1.0e-15\nq_2 = failed\n", dump)
    with pytest.raises(SignoffError, match="q_2 failed"):
        E._run([], tmp_path, "x", ["v(a)"], 2e-9, ["q_1", "q_2"])
    _fake_run(monkeypatch, "q_1 = 1.0e-15\nq_2 = 2e-15\n", "time v(a)\n0 0\n1e-9 x1\n2e-9 1\n")
    with pytest.raises(SignoffError, match="not a number"):
        E._run([], tmp_path, "x", ["v(a)"], 2e-9, ["q_1", "q_2"])
    _fake_run(monkeypatch, "q_1 = 1.0e-15\nq_2 = 2e-15\n", "time v(a)\n0 0\n1e-9 1\n")
    with pytest.raises(SignoffError, match="before"):
        E._run([], tmp_path, "x", ["v(a)"], 2e-9, ["q_1", "q_2"])


def test_crosscheck_limits():
    rel = spec.limits()["crosscheck_rel"]
    fl = E.cfg()["crosscheck_abs_fj"]
    ok = E.crosscheck([("e", "energy", 100 * (1 + 0.99 * rel), 100.0)])
    assert not ok["failed"]
    bad = E.crosscheck([("e", "energy", 100 * (1 + 1.01 * rel), 100.0)])
    assert bad["failed"] and bad["failed"][0].startswith("e:")
    assert not E.crosscheck([("z", "energy", 0.99 * fl, 0.0)])["failed"]
    assert E.crosscheck([("z", "energy", 1.01 * fl, 0.0)])["failed"]
    assert E.crosscheck([("n", "time", math.nan, 1.0)])["failed"]


# ---------------------------------------------------------------------------------------------
# assembling the result: the NED goal is a report figure, the margin a gate


def _fake_results(ned_by_corner: dict[str, float], eval_margin: dict[str, float]):
    res = []
    for c in ned_by_corner:
        inst = []                         # the four histories of each driver
        for role in ("select", "data"):
            for px, x in E.HISTORIES:
                r = _row(role, px, x, 0.0, 0.0)
                sel = role == "select"
                r["crossing_ps"] = {"pre": 80.0 if sel else 50.0, "eval": 100.0 if sel else 100.0 + eval_margin[c]}
                r["q_fc"] = {f: 10.0 + px for f in E.FIGS}
                r["e_fj"] = {f: 12.0 + px for f in E.FIGS}
                r["rails_at_x_switch_vdd"] = [1.0, 1.0] if sel else [0.0, 0.0]
                inst.append(r)
        reb = [{"e_fj": dict(r["e_fj"]), "crossing_ps": dict(r["crossing_ps"])} for r in inst]
        res.append((("drivers", c, None), {"instances": inst, "rebuilt": reb}))
        for bench in ("ordered", "broken"):
            rows = []
            for k, (a, b) in enumerate((a, b) for a in range(8) for b in range(8)):
                e = 100.0 * (1 - ned_by_corner[c] * (k % 2)) * (1 if bench == "ordered" else 1 + 0.1 * (k % 3))
                fig = {"e_fj": {f: e * (0.1 if f == "xin" else 1) for f in E.FIGS},
                       "e_drivers_fj": {f: e * (0.1 if f == "xin" else 1) for f in E.FIGS},
                       "e_plb_vdd_fj": {f: 0.0 for f in E.FIGS}}
                fig["crossing_ps"] = {"s_pre": 50.0, "a_pre": 20.0, "b_pre": 25.0, "s_eval": 20.0,
                                      "a_eval": 50.0, "b_eval": 45.0}
                rows.append({"prev": a, "cur": b, **fig, "rebuilt": {k2: dict(v) for k2, v in fig.items()},
                             "rails": {k2: "X" for k2 in fig["crossing_ps"]}})
            res.append((("plb", c, (None, bench == "broken")), rows))
    return res


def test_ned_goal_miss_is_listed_not_failed():
    goal = E.cfg()["ned_goal"]
    nets = {r: {"cell": c, "netlist": "x", "kind": "test"} for r, c in E.cells().items()}
    r = E.assemble(_fake_results({"typ": 0.5 * goal, "slow": 2 * goal}, {"typ": 5.0, "slow": 5.0}), nets)
    assert r["verdict"] == "pass"
    assert [u["id"] for u in r["unmet"]] == ["R5-plb-ned-slow"]
    assert r["plb"]["slow"]["ordered"]["spread"]["cycle"]["ned"] == pytest.approx(2 * goal)
    assert r["plb"]["slow"]["ordered"]["edge_order"]["eval"]["margin_ps"] == pytest.approx(25.0)
    assert r["plb"]["slow"]["ordered"]["edge_order"]["pre"]["margin_ps"] == pytest.approx(25.0)
    r = E.assemble(_fake_results({"typ": 0.5 * goal, "slow": 0.5 * goal}, {"typ": 5.0, "slow": -5.0}), nets)
    assert r["verdict"] == "fail" and not r["unmet"]
    assert len(r["problems"]) == 1 and r["problems"][0].startswith("slow: evaluation:")


def test_assemble_fails_on_a_disagreeing_rebuild_and_on_a_missing_code():
    nets = {r: {"cell": c, "netlist": "x", "kind": "test"} for r, c in E.cells().items()}
    res = _fake_results({"typ": 0.0, "slow": 0.0}, {"typ": 5.0, "slow": 5.0})
    plb = next(fig for (k, c, x), fig in res if k == "plb" and c == "slow")
    plb[7]["rebuilt"]["e_fj"]["eval"] *= 1.5
    r = E.assemble(res, nets)
    assert r["verdict"] == "fail"
    assert any(p.startswith("cross-check: slow ordered") and "evaluation e_fj" in p for p in r["problems"])
    del plb[7]
    with pytest.raises(SignoffError, match="63 distinct"):
        E.assemble(res, nets)


def test_section_without_a_result(tmp_path):
    L = E.section(tmp_path)
    assert L[0].startswith("## ") and "Not run." in L


# ---------------------------------------------------------------------------------------------
# ngspice (schematics)


@pytest.fixture(scope="module")
def sch_nets(tmp_path_factory) -> dict:
    d = tmp_path_factory.mktemp("energy_sch")
    out = {}
    for role, cell in E.cells().items():
        out[role] = {"cell": cell, "netlist": E.cdl_to_spice(ROOT / "cells" / cell / f"{cell}.cdl", d / f"{cell}.spice"),
                     "kind": "schematic"}
    return out


def test_driver_bench_figures_agree_with_the_dump_and_a_changed_figure_fails(sch_nets, tmp_path):
    (_, c, _), fig = E._job(("drivers", "typ", sch_nets, tmp_path / "drv", None))
    items = E.driver_xcheck_items("typ", fig)
    xc = E.crosscheck(items)
    assert xc["compared"] == 8 * (len(E.FIGS) + 2) and not xc["failed"]
    # every figure positive where it must be; the histories differ (an X edge costs charge)
    for role in ("select", "data"):
        rep = E.driver_report(fig["instances"], role)
        assert all(h["q_fc"]["cycle"] > 0 for h in rep["histories"])
        assert rep["spread_q"]["cycle"]["ned"] > 0
    fig["instances"][3]["crossing_ps"]["eval"] += 5.0
    bad = E.crosscheck(E.driver_xcheck_items("typ", fig))
    assert len(bad["failed"]) == 1 and "X 1->1 evaluation crossing" in bad["failed"][0]


def test_broken_order_gives_a_larger_ned(sch_nets, tmp_path):
    js = [("plb", "typ", sch_nets, tmp_path / f"{b}_{j}", (tuple(codes), b == "broken"))
          for b in ("ordered", "broken") for j, codes in enumerate(E.chunks())]
    res = sim.parallel(js, E._job)
    rows = {"ordered": [], "broken": []}
    for (_, _, (codes, broken)), fig in res:
        rows["broken" if broken else "ordered"] += fig
        assert not E.crosscheck(E.plb_xcheck_items("typ", "b", fig))["failed"]
    rep = {b: E.plb_report(r) for b, r in rows.items()}
    o, b = rep["ordered"]["spread"], rep["broken"]["spread"]
    # the short through the PLB in the broken order shows in evaluation, and in the cycle
    assert b["eval"]["ned"] > 2 * o["eval"]["ned"]
    assert b["cycle"]["ned"] > 1.5 * o["cycle"]["ned"]
    assert b["cycle"]["max"] > o["cycle"]["max"]


# ---------------------------------------------------------------------------------------------
# the other least / greatest figures of the report, on unequal inputs in both orders


@pytest.mark.parametrize("order", [1, -1])
def test_bench_margin_is_the_least_over_the_cycles(order):
    def row(s_eval, a_eval, b_eval, s_pre, a_pre, b_pre):
        t = {"s_eval": s_eval, "a_eval": a_eval, "b_eval": b_eval, "s_pre": s_pre, "a_pre": a_pre, "b_pre": b_pre}
        return {"crossing_ps": t, "rails": {k: k.split("_")[0].upper() for k in t}}
    rows = [row(100, 150, 130, 90, 40, 60),     # eval margin 30, pre margin 30
            row(100, 90, 140, 90, 70, 20),      # eval -10 (A first), pre 20 (A last)
            row(120, 200, 180, 95, 10, 20)][::order]   # eval 60, pre 75
    labels = ["c0", "c1", "c2"][::order]
    m = E.bench_margins(rows, labels)
    assert m["eval"]["margin_ps"] == -10 and m["eval"]["at"] == "c1" and m["eval"]["data_rail"] == "A"
    assert m["pre"]["margin_ps"] == 20 and m["pre"]["at"] == "c1" and m["pre"]["data_rail"] == "A"


@pytest.mark.parametrize("order", [1, -1])
def test_rails_at_x_switch_worst_in_both_orders(order):
    rows = [{"role": "select", "cell": "omtile_drvs", "rails_at_x_switch_vdd": [0.99, 0.95]},
            {"role": "select", "cell": "omtile_drvs", "rails_at_x_switch_vdd": [0.85, 1.0]},
            {"role": "data", "cell": "omtile_drvd", "rails_at_x_switch_vdd": [0.02, 0.0]},
            {"role": "data", "cell": "omtile_drvd", "rails_at_x_switch_vdd": [0.0, 0.12]}][::order]
    st = E.settled_at_x_switch(rows)
    assert st["select"]["worst_vdd"] == 0.85 and not st["select"]["settled"]
    assert st["data"]["worst_vdd"] == 0.12 and not st["data"]["settled"]


@pytest.mark.parametrize("order", [1, -1])
def test_crosscheck_worst_difference_in_both_orders(order):
    items = [("a", "energy", 10.0, 10.001), ("b", "energy", 10.0, 10.05), ("c", "energy", 10.0, 10.002)][::order]
    xc = E.crosscheck(items)
    assert xc["worst_abs_diff"]["energy"]["what"] == "b"
    assert xc["worst_abs_diff"]["energy"]["diff"] == pytest.approx(0.05)


def test_section_from_a_result(tmp_path):
    from omtile import runinfo
    goal = E.cfg()["ned_goal"]
    nets = {r: {"cell": c, "netlist": "x", "kind": "test"} for r, c in E.cells().items()}
    r = E.assemble(_fake_results({"typ": 2 * goal, "slow": 0.5 * goal}, {"typ": 5.0, "slow": -5.0}), nets)
    runinfo.write_result("energy", r, tmp_path, flow.TILE)
    text = "\n".join(E.section(tmp_path))
    assert "verdict fail" in text and "R5-plb-ned-typ" in text
    assert f"| typ | ordered | {r['plb']['typ']['ordered']['spread']['cycle']['mean']:.3f} | {100 * 2 * goal:.2f} %" in text
    assert "| slow | evaluation |" in text and "| -5.00 | NO |" in text


def test_bench_order_notes():
    def eo(ev, pre):
        return {"eval": {"margin_ps": ev, "at": "p"}, "pre": {"margin_ps": pre, "at": "p"}}
    ok = {"typ": {"ordered": {"edge_order": eo(5.0, 5.0)}, "broken": {"edge_order": eo(-50.0, 300.0)}}}
    assert E.bench_order_notes(ok) == []
    bad = {"typ": {"ordered": {"edge_order": eo(5.0, 5.0)}, "broken": {"edge_order": eo(-50.0, 300.0)}},
           "slow": {"ordered": {"edge_order": eo(-1.0, 5.0)}, "broken": {"edge_order": eo(0.0, 300.0)}}}
    n = E.bench_order_notes(bad)
    assert len(n) == 2 and all(x.startswith("slow: ") for x in n)
    assert "ordered PLB bench does not keep the order in evaluation" in n[0]
    assert "broken PLB bench keeps the order" in n[1]
