"""The PLB's Verilog model and the Icarus half of the logic check (omtile.signoff.logic)."""
from __future__ import annotations

import itertools
import re

import pytest

from conftest import CELL
from omtile import spec
from omtile.signoff import logic as L

P = spec.cell(CELL)
OUTS = spec.outputs(P)
EVAL_CODES = [(c["S"], c["Sbar"]) for c in P["eval_codes"]]
MODEL = L.model_path(P)
MARK_BEGIN = "// specify: generated from the Liberty, do not edit below"
MARK_END = "// specify: end"


def step(S, Sbar, A, Abar, B, Bbar, phase="eval"):
    return {"phase": phase, "A": A, "Abar": Abar, "B": B, "Bbar": Bbar, "S": S, "Sbar": Sbar}


def rail(s, sbar, in0, in1):
    """Expected rail value, written from the select protocol independently of the model."""
    known = {"0", "1"}
    s, sbar, in0, in1 = (str(v) for v in (s, sbar, in0, in1))
    if s not in known or sbar not in known:
        return "x"
    if (s, sbar) == ("0", "1"):
        return in0 if in0 in known else "x"
    if (s, sbar) == ("1", "0"):
        return in1 if in1 in known else "x"
    if (s, sbar) == ("1", "1"):
        return in0 if in0 in known and in0 == in1 else "x"
    return "x"                                   # S = Sbar = 0


def expect(steps):
    return [{"O": rail(v["S"], v["Sbar"], v["A"], v["B"]),
             "Obar": rail(v["S"], v["Sbar"], v["Abar"], v["Bbar"])} for v in steps]


def sim(tmp_path, steps, model=MODEL):
    return L.run_icarus(P, steps, model, tmp_path / "run")


# ---- the model ------------------------------------------------------------------------

def test_model_file_and_ports():
    text = MODEL.read_text()
    assert text.startswith("`timescale 1ps/1fs")
    m = re.search(r"module\s+(\w+)\s*\(([^)]*)\)", text)
    assert m and m.group(1) == P["name"]
    ports = [p.strip() for p in m.group(2).split(",")]
    assert ports == [p for p in P["ports"] if p not in ("VDD", "VSS")]


def test_model_specify_block_between_markers():
    text = MODEL.read_text()
    assert text.count(MARK_BEGIN) == 1 and text.count(MARK_END) == 1
    block = text.split(MARK_BEGIN)[1].split(MARK_END)[0]
    assert "specify" in block and "endspecify" in block
    paths = re.findall(r"(?:if \(([^()]*)\) )?\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(([^,]+),([^)]+)\)\s*;", block)
    # one path per arc of the spec; the select arcs (several per pin pair) state-dependent
    assert sorted((c, a, b) for c, a, b, _, _ in paths) == sorted(
        (x["when"] if "partner" in x else "", x["related"], x["out"]) for x in spec.cell(CELL)["arcs"])
    assert sorted((a, b) for c, a, b, _, _ in paths if not c) == sorted(
        [("A", "O"), ("B", "O"), ("Abar", "Obar"), ("Bbar", "Obar")])


def test_truth_table_all_valid_codes_all_inputs(tmp_path):
    # every data combination (dual-rail or not) under both evaluation codes, each after a
    # pre-discharge step
    steps = []
    for s, sbar in EVAL_CODES:
        for a, abar, b, bbar in itertools.product((0, 1), repeat=4):
            steps.append(step(1, 1, 0, 0, 0, 0, phase="pre"))
            steps.append(step(s, sbar, a, abar, b, bbar))
    got = sim(tmp_path, steps)
    assert L.compare(expect(steps), got) == []
    # spot checks written out literally: S=0,Sbar=1 passes A/Abar; S=1,Sbar=0 passes B/Bbar
    by_key = {(v["S"], v["Sbar"], v["A"], v["Abar"], v["B"], v["Bbar"]): g
              for v, g in zip(steps, got) if v["phase"] == "eval"}
    assert by_key[(0, 1, 1, 0, 0, 1)] == {"O": "1", "Obar": "0"}
    assert by_key[(0, 1, 0, 1, 1, 0)] == {"O": "0", "Obar": "1"}
    assert by_key[(1, 0, 1, 0, 0, 1)] == {"O": "0", "Obar": "1"}
    assert by_key[(1, 0, 0, 1, 1, 0)] == {"O": "1", "Obar": "0"}


def test_vectors_all_shape():
    v = L.vectors_all(P)
    assert len(v) == 16
    assert [s["phase"] for s in v] == ["pre", "eval"] * 8
    pre_s, pre_sbar = P["predischarge"]["S"], P["predischarge"]["Sbar"]
    for s in v:
        if s["phase"] == "pre":
            assert (s["S"], s["Sbar"]) == (pre_s, pre_sbar)
            assert s["A"] == s["Abar"] == s["B"] == s["Bbar"] == 0
        else:
            assert (s["S"], s["Sbar"]) in EVAL_CODES
            assert s["Abar"] == 1 - s["A"] and s["Bbar"] == 1 - s["B"]
    evals = {(s["S"], s["Sbar"], s["A"], s["B"]) for s in v if s["phase"] == "eval"}
    assert len(evals) == 8
    assert L.vectors_all(P) == v                       # fixed order
    assert [s["phase"] for s in L.vectors_all(P, predischarge_first=False)] == ["eval"] * 8


def test_vectors_all_on_model(tmp_path):
    v = L.vectors_all(P)
    got = L.expected_from_model(P, v, tmp_path / "run")
    assert L.compare(expect(v), got) == []
    for s, g in zip(v, got):
        if s["phase"] == "pre":
            assert g == {"O": "0", "Obar": "0"}
        else:
            want = s["A"] if s["S"] == 0 else s["B"]
            assert g == {"O": str(want), "Obar": str(1 - want)}


def test_predischarge_gives_zero(tmp_path):
    assert sim(tmp_path, [step(1, 1, 0, 0, 0, 0, "pre")]) == [{"O": "0", "Obar": "0"}]


def test_select_00_gives_x(tmp_path):
    steps = [step(0, 0, a, 1 - a, b, 1 - b) for a in (0, 1) for b in (0, 1)]
    assert sim(tmp_path, steps) == [{"O": "x", "Obar": "x"}] * 4


@pytest.mark.parametrize("s, sbar", [("x", 1), ("x", 0), (0, "x"), (1, "x"), ("z", 1),
                                     ("x", "x")])
def test_unknown_select_gives_x(tmp_path, s, sbar):
    assert sim(tmp_path, [step(s, sbar, 1, 0, 0, 1)]) == [{"O": "x", "Obar": "x"}]


def test_unknown_data_input(tmp_path):
    steps = [step(0, 1, "x", 0, 1, 0),        # selected A unknown: O x
             step(1, 0, "x", 0, 1, 0),        # unselected A unknown: O = B
             step(1, 0, 1, 0, 0, "z"),        # selected Bbar floating: Obar x
             step(1, 1, 0, 0, "x", 0, "pre")]  # pre-discharge, B unknown: O x
    assert sim(tmp_path, steps) == [{"O": "x", "Obar": "0"}, {"O": "1", "Obar": "0"},
                                    {"O": "0", "Obar": "x"}, {"O": "x", "Obar": "0"}]


def test_predischarge_with_conflicting_data_gives_x(tmp_path):
    got = sim(tmp_path, [step(1, 1, 1, 0, 0, 0, "pre"), step(1, 1, 1, 1, 1, 1, "pre"),
                         step(1, 1, 0, 1, 0, 0, "pre")])
    assert got[0] == {"O": "x", "Obar": "0"}         # A=1, B=0 shorted by the two NMOS
    assert got[1] == {"O": "1", "Obar": "1"}         # inputs agree: their common value
    assert got[2] == {"O": "0", "Obar": "x"}


def test_nonzero_specify_delays_still_settle_in_a_step(tmp_path):
    # the generator fills the specify block from the Liberty; delays well under one step
    # must leave the sampled values unchanged
    text = MODEL.read_text()
    head, rest = text.split(MARK_BEGIN)
    block, tail = rest.split(MARK_END)
    block = re.sub(r"=\s*\([^)]*\)\s*;", "= (150.0, 230.0);", block)
    model = tmp_path / "delayed.v"
    model.write_text(head + MARK_BEGIN + block + MARK_END + tail)
    v = L.vectors_all(P)
    assert L.compare(expect(v), sim(tmp_path, v, model)) == []


def test_wrong_model_is_caught(tmp_path):
    # a model with the data inputs swapped fails the comparison
    text = MODEL.read_text()
    bad = text.replace("rail(S, Sbar, A,    B)", "rail(S, Sbar, B,    A)")
    assert bad != text
    model = tmp_path / "swapped.v"
    model.write_text(bad)
    v = L.vectors_all(P)
    assert L.compare(expect(v), sim(tmp_path, v, model)) != []


# ---- compare ---------------------------------------------------------------------------

def _ref():
    return [{"O": "0", "Obar": "0"}, {"O": "1", "Obar": "0"}, {"O": "x", "Obar": "x"}]


def test_compare_equal():
    assert L.compare(_ref(), _ref()) == []


def test_compare_flip_in_o_only():
    got = _ref()
    got[1]["O"] = "0"
    diff = L.compare(_ref(), got)
    assert len(diff) == 1 and "step 1" in diff[0] and " O:" in diff[0]


def test_compare_flip_in_obar_only():
    got = _ref()
    got[0]["Obar"] = "1"
    diff = L.compare(_ref(), got)
    assert len(diff) == 1 and "step 0" in diff[0] and "Obar" in diff[0]


def test_compare_length_differs():
    assert L.compare(_ref(), _ref()[:2]) != []
    assert L.compare(_ref()[:2], _ref()) != []
    assert L.compare(_ref(), []) != []


def test_compare_x_against_known_value():
    got = _ref()
    got[0]["O"] = "x"
    assert len(L.compare(_ref(), got)) == 1
    got = _ref()
    got[2]["Obar"] = "0"
    assert len(L.compare(_ref(), got)) == 1


# ---- the check fails when it cannot run ------------------------------------------------

def test_model_with_syntax_error_raises(tmp_path):
    model = tmp_path / "broken.v"
    model.write_text(MODEL.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(L.LogicError, match="iverilog"):
        sim(tmp_path, L.vectors_all(P), model)


def test_garbled_simulator_output_raises(tmp_path):
    # a model that prints its own line mixes an unexpected line into the step output
    model = tmp_path / "chatty.v"
    model.write_text(MODEL.read_text().replace(
        "endmodule", "  initial #10 $display(\"hello\");\nendmodule"))
    with pytest.raises(L.LogicError, match="not understood"):
        sim(tmp_path, L.vectors_all(P), model)


def test_garbled_simulator_output_via_parser_raises(tmp_path, monkeypatch):
    real = L.parse_output

    def garble(text, n, outputs):
        return real(text.replace("STEP 3 O=", "STEP 3 0="), n, outputs)

    monkeypatch.setattr(L, "parse_output", garble)
    with pytest.raises(L.LogicError):
        sim(tmp_path, L.vectors_all(P), MODEL)


@pytest.mark.parametrize("text", [
    "STEP 0 O=0 Obar=0\nDONE 2\n",                        # a step missing
    "STEP 0 O=0 Obar=0\nSTEP 1 O=1 Obar=0\n",             # no DONE
    "STEP 1 O=0 Obar=0\nSTEP 0 O=1 Obar=0\nDONE 2\n",     # out of order
    "STEP 0 O=0 Obar=0\nSTEP 1 O=? Obar=0\nDONE 2\n",     # unreadable value
    "STEP 0 O=0 Obar=0\nSTEP 1 O=1 Obar=0\nDONE 2\nmore\n",  # a line after DONE
    "",                                                   # nothing at all
])
def test_parse_output_rejects(text):
    with pytest.raises(L.LogicError):
        L.parse_output(text, 2, OUTS)


def test_parse_output_reads_values():
    assert L.parse_output("STEP 0 O=x Obar=1\nSTEP 1 O=z Obar=0\nDONE 2\n", 2, OUTS) == [
        {"O": "x", "Obar": "1"}, {"O": "x", "Obar": "0"}]


def test_bad_input_value_raises(tmp_path):
    with pytest.raises(L.LogicError):
        sim(tmp_path, [step(0, 1, 2, 0, 0, 1)])
    with pytest.raises(L.LogicError):
        sim(tmp_path, [{"phase": "eval", "A": 0, "S": 0, "Sbar": 1}])


def test_missing_model_raises(tmp_path):
    with pytest.raises(L.LogicError):
        sim(tmp_path, L.vectors_all(P), tmp_path / "none.v")


def test_icarus_not_on_path_raises(tmp_path, monkeypatch):
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(L.LogicError, match="iverilog"):
        L.icarus_available()
    with pytest.raises(L.LogicError, match="PATH"):
        sim(tmp_path, L.vectors_all(P))
