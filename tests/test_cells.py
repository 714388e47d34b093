"""Cells as data: the flow reads every cell from the spec's table (spec.cells()), and what the
steps take from a cell's table (inputs, outputs, protocol, arcs) follows the table, not the PLB."""
from __future__ import annotations

import io

import pytest

from conftest import CELL
from omtile import datasheet, flow, spec
from omtile.signoff import logic, sim
from omtile.signoff.kit import SignoffError

# a made-up table: one select pair, one dual-rail data pair and one lone data input
TOY = {"name": "nocell_toy", "generator": "omtile.cells.nocell", "check": "logic",
       "ports": ["D", "Dbar", "E", "G", "Gbar", "Y", "Ybar", "VDD", "VSS"],
       "directions": {"D": "input", "Dbar": "input", "E": "input", "G": "input", "Gbar": "input",
                      "Y": "output", "Ybar": "output", "VDD": "inout", "VSS": "inout"},
       "pairs": [["Y", "Ybar"], ["D", "Dbar"], ["G", "Gbar"]],
       "predischarge": {"D": 0, "Dbar": 0, "E": 0, "G": 1, "Gbar": 1},
       "eval_codes": [{"G": 0, "Gbar": 1}],
       "swing": "swing",
       "arcs": [{"related": "D", "out": "Y", "hold": {"G": 0, "Gbar": 1}, "when": "!G", "sense": "negative_unate"}]}


def test_every_cell_of_the_table_is_run():
    assert flow.cell_names() == list(spec.cells())
    assert flow.cell_names(CELL) == [CELL]
    with pytest.raises(KeyError):
        flow.cell_names("nocell")


def test_a_generator_finds_its_own_table():
    p = spec.cell(CELL)
    assert spec.generated_by(p["generator"]) is p
    with pytest.raises(KeyError):
        spec.generated_by("omtile.cells.nocell")


def test_inputs_outputs_and_pairs_from_the_table():
    assert spec.inputs(TOY) == ["D", "Dbar", "E", "G", "Gbar"]
    assert spec.outputs(TOY) == ["Y", "Ybar"]
    assert spec.output_pairs(TOY) == [["Y", "Ybar"]]
    with pytest.raises(KeyError):
        spec.inputs({**TOY, "directions": {"D": "input"}})


def test_protocol_from_the_table():
    v = logic.vectors_all(TOY)
    ev = [s for s in v if s["phase"] == "eval"]
    # D/Dbar take their two complementary values, E both values: 4 evaluations, each after a
    # pre-discharge with the table's levels
    assert len(ev) == 4 and [s["phase"] for s in v] == ["pre", "eval"] * 4
    assert {(s["D"], s["Dbar"], s["E"]) for s in ev} == {(0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1)}
    assert all((s["G"], s["Gbar"]) == (0, 1) for s in ev)
    assert all(s == {"phase": "pre", **TOY["predischarge"]} for s in v if s["phase"] == "pre")
    with pytest.raises(logic.LogicError):
        logic.vectors_all({**TOY, "predischarge": {"D": 0}})
    with pytest.raises(logic.LogicError):
        logic.vectors_all({**TOY, "eval_codes": [{"Y": 0}]})


def test_the_plb_protocol_is_the_eight_evaluations():
    ev = logic.vectors_all(spec.cell(CELL), predischarge_first=False)
    assert len(ev) == 8 and len({tuple(sorted(s.items())) for s in ev}) == 8


def test_logic_bench_has_one_source_per_input_and_a_load_per_output(tmp_path):
    net = tmp_path / "toy.spice"
    net.write_text(".SUBCKT nocell_toy " + " ".join(TOY["ports"]) + "\n.ENDS\n")
    deck, names = sim.logic_deck(net, TOY, spec.corners()["typ"], logic.vectors_all(TOY)[:2])
    assert sorted(ln.split()[0] for ln in deck if ln.startswith("V") and ln.split()[1].startswith("in_")) == \
        sorted(f"V{p}" for p in spec.inputs(TOY))
    assert sorted(ln.split()[0] for ln in deck if ln.startswith("CL")) == ["CLY", "CLYbar"]
    assert len(names) == 2 * 2


def test_arcs_from_the_table():
    assert sim.spec_arcs(TOY) == TOY["arcs"]
    assert [[(a["related"], a["out"]) for a in g] for g in sim.arc_groups(TOY)] == [[("D", "Y")]]
    p = spec.cell(CELL)
    assert [(a["related"], a["out"]) for a in sim.spec_arcs(p)] == [(a["related"], a["out"]) for a in p["arcs"]]
    with pytest.raises(SignoffError, match="no arcs"):
        sim.spec_arcs({**TOY, "arcs": []})


def test_steps_that_the_table_gives_nothing_to_check():
    assert flow.not_applicable("char", {**TOY, "arcs": []})
    assert flow.not_applicable("xcheck", {**TOY, "arcs": []})
    assert flow.not_applicable("balance", {**TOY, "pairs": []})
    assert flow.not_applicable("compare", TOY)
    assert flow.not_applicable("drc", TOY) is None and flow.not_applicable("sim", TOY) is None
    assert all(flow.not_applicable(s, spec.cell(CELL)) is None for s in flow.STEPS)


def test_list_names_every_cell():
    buf = io.StringIO()
    flow.list_cells(buf)
    assert [ln.split(":")[0] for ln in buf.getvalue().splitlines()] == list(spec.cells())


@pytest.mark.parametrize("order", [1, -1])
def test_datasheet_summary_takes_the_slowest_arc_in_either_order(order):
    d = [("A", "O", 40.0, 55.0), ("B", "O", 60.0, 35.0)][::order]
    assert datasheet.slowest(d) == (60.0, 55.0)


def test_gates_passed_counts_missing_and_failing_gates(tmp_path):
    from omtile import runinfo
    for g in flow.GATES:
        runinfo.write_result(g, {"verdict": "pass"}, tmp_path, "nocell_toy")
    assert datasheet.gates_passed(tmp_path, "nocell_toy") == (len(flow.GATES), len(flow.GATES))
    runinfo.write_result("balance", {"verdict": flow.NA}, tmp_path, "nocell_toy")
    runinfo.write_result("drc", {"verdict": "fail"}, tmp_path, "nocell_toy")
    (tmp_path / "results" / "nocell_toy" / "lvs.json").unlink()
    assert datasheet.gates_passed(tmp_path, "nocell_toy") == (len(flow.GATES) - 3, len(flow.GATES) - 1)


def test_datasheet_writes_with_and_without_results(tmp_path):
    """The datasheet is written from an empty build (every step "not run") and from the geometry
    of the first cell's gds result, which the slice-template table quotes."""
    out = datasheet.write(tmp_path / "empty", tmp_path / "a.md").read_text()
    assert "| gds | not run |" in out and "NWell | y = ? um" in out
    r = tmp_path / "b" / "results" / CELL
    r.mkdir(parents=True)
    (r / "gds.json").write_text('{"verdict": "pass", "geometry": {"nwell_y0": 1.234}}')
    out = datasheet.write(tmp_path / "b", tmp_path / "b.md").read_text()
    assert "NWell | y = 1.234 um" in out


def test_run_steps_runs_cells_side_by_side_then_the_tile_steps(tmp_path, monkeypatch):
    """spec flow.cell_jobs cells at once, each cell's steps in order; the tile steps once, after
    every cell; a run named to cells has no tile steps; an exception is an error verdict."""
    import threading
    import time as _t
    log, lock, live, peak = [], threading.Lock(), [0], [0]

    class FakeFlow:
        def __init__(self, build, cell):
            self.b, self.cell, self.p = build, cell, {"name": cell}

        def __getattr__(self, name):
            def step():
                with lock:
                    live[0] += 1
                    peak[0] = max(peak[0], live[0])
                    log.append((self.cell, name[5:]))
                _t.sleep(0.05)
                with lock:
                    live[0] -= 1
                if self.cell == "c2" and name == "step_drc":
                    raise RuntimeError("planted")
                return {"verdict": "pass"}
            return step

    class FakeTile(FakeFlow):
        def __init__(self, build):
            super().__init__(build, flow.TILE)

    cells = ["c0", "c1", "c2", "c3"]
    monkeypatch.setattr(flow, "Flow", FakeFlow)
    monkeypatch.setattr(flow, "TileFlow", FakeTile)
    monkeypatch.setattr(flow, "cell_names", lambda cell=None: cells)
    monkeypatch.setattr(flow, "not_applicable", lambda s, p: None)
    rc = flow.run_steps(["gds", "drc", "mixed", "energy"], tmp_path)
    assert rc == 1                                   # c2/drc raised: an error, never a pass
    assert flow.runinfo.read_result("drc", tmp_path, "c2")["verdict"] == "error"
    jobs = spec.load()["flow"]["cell_jobs"]
    assert 1 < peak[0] <= jobs
    for c in cells:
        assert log.index((c, "gds")) < log.index((c, "drc"))
    assert log[-2:] == [(flow.TILE, "mixed"), (flow.TILE, "energy")]
    log.clear()
    assert flow.run_steps(["gds", "mixed"], tmp_path, cells=["c0"]) == 0
    assert log == [("c0", "gds")]


def test_datasheet_lists_each_coupling_past_its_limit(tmp_path):
    """The balance section quotes each coupling miss with both values and whether it fails the
    step (on a gated rail) or is listed."""
    import json
    r = tmp_path / "b" / "results" / CELL
    r.mkdir(parents=True)
    row = {"id": "coupling-x", "image_of": "S/Sbar", "coupling": ["O", "S"], "c_ff": 0.0119, "image": ["O", "Sbar"],
           "c_image_ff": 0.0473, "miss": 0.0309, "ref": {"nets": ["S", "Sbar"], "c_ff": 1.1467}, "ok": False, "gated": False}
    ok = {**row, "coupling": ["A", "B"], "image": ["Abar", "Bbar"], "ok": True, "miss": 0.0}
    (r / "balance.json").write_text(json.dumps({
        "verdict": "pass", "limit": 0.01, "pairs": [],
        "couplings": {"limit": 0.01, "statements": [], "rows": [row, ok], "unknown": [],
                      "images": [{"label": "S/Sbar", "swap": {"S": "Sbar"}, "gated": False}]}}))
    out = datasheet.write(tmp_path / "b", tmp_path / "b.md").read_text()
    assert "| S/Sbar | C(O, S) | 0.0119 | C(O, Sbar) | 0.0473 | 3.09 % of 1.1467 fF | no |" in out
    assert "C(A, B)" not in out
