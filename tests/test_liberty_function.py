"""The Liberty `function` of every output against the committed Verilog model, on all 64 input
codes of the six inputs.

The function is read from each committed Liberty with liberty-parser (the maintained reader the
views use) and evaluated with its boolean-function reader; the model runs in Icarus
(omtile.signoff.logic.run_icarus). Where the model gives 0 or 1 the two must agree; where it gives
X the code must be an invalid one: S = Sbar = 0, or S = Sbar = 1 (pre-discharge) with the rail's
two inputs different. Every other code must give 0 or 1.
"""
from __future__ import annotations

import itertools

import pytest
import sympy
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import parse_liberty

from omtile import spec
from omtile.signoff import logic

CELL = spec.cell(next(iter(spec.cells())))   # the PLB: the first cell of the table
NAME = CELL["name"]
INS = [p for p in CELL["ports"] if CELL["directions"][p] == "input"]
OUTS = [p for p in CELL["ports"] if CELL["directions"][p] == "output"]
# the inputs each rail passes (O from A/B, Obar from Abar/Bbar), from the cell's arcs
RAIL_INPUTS = {o: sorted({a["related"] for a in CELL["arcs"] if a["out"] == o and "partner" not in a})
               for o in OUTS}


def codes() -> list[dict[str, int]]:
    return [dict(zip(INS, bits)) for bits in itertools.product((0, 1), repeat=len(INS))]


def invalid(code: dict[str, int], out: str) -> bool:
    """S = Sbar = 0, or S = Sbar = 1 with the rail's two inputs different."""
    a, b = (code[p] for p in RAIL_INPUTS[out])
    return (code["S"], code["Sbar"]) == (0, 0) or ((code["S"], code["Sbar"]) == (1, 1) and a != b)


@pytest.fixture(scope="module")
def model(tmp_path_factory) -> list[dict]:
    vec = [{"phase": "eval", **c} for c in codes()]
    return logic.run_icarus(CELL, vec, logic.model_path(CELL), tmp_path_factory.mktemp("icarus64"))


def liberty_functions(corner: str) -> dict[str, sympy.Basic]:
    path = spec.ROOT / "cells" / NAME / f"{NAME}_{spec.corners()[corner]['liberty']}.lib"
    lib = parse_liberty(path.read_text())
    cell = lib.get_group("cell", NAME)
    return {o: cell.get_group("pin", o).get_boolean_function("function") for o in OUTS}


def evaluate(f: sympy.Basic, code: dict[str, int]) -> int:
    v = f.subs({sympy.Symbol(k): bool(x) for k, x in code.items()})
    assert v in (sympy.true, sympy.false), (f, code, v)
    return int(bool(v))


def test_rail_inputs_from_the_arcs():
    assert RAIL_INPUTS == {"O": ["A", "B"], "Obar": ["Abar", "Bbar"]}
    assert len(codes()) == 64


@pytest.mark.parametrize("corner", list(spec.corners()))
def test_function_agrees_with_the_model_on_all_64_codes(model, corner):
    fns = liberty_functions(corner)
    assert len(model) == 64
    compared = {o: 0 for o in OUTS}
    for code, got in zip(codes(), model, strict=True):
        for o in OUTS:
            if got[o] == "x":
                assert invalid(code, o), (o, code)
                continue
            assert not invalid(code, o), (o, code, got[o])
            assert got[o] in ("0", "1")
            assert evaluate(fns[o], code) == int(got[o]), (corner, o, code)
            compared[o] += 1
    # per rail: 16 codes with S = Sbar = 0 and 8 pre-discharge codes with unequal inputs are
    # invalid; the other 40 are compared
    assert compared == {o: 40 for o in OUTS}


def test_the_comparison_catches_a_wrong_function(model):
    """The function written before (O = !S&A | S&B, Sbar ignored) differs from the committed one
    only on codes the model calls invalid; a function with the select sense swapped differs on
    valid codes, and the comparison above would fail on it."""
    old = parse_boolean_function("(!S&A)|(S&B)")
    new = liberty_functions("typ")["O"]
    differ = [c for c in codes() if evaluate(old, c) != evaluate(new, c)]
    assert differ and all(invalid(c, "O") for c in differ)
    swapped = parse_boolean_function("(S&!Sbar&A)|(!S&Sbar&B)|(S&Sbar&A&B)")
    bad = [c for c, m in zip(codes(), model) if m["O"] != "x" and evaluate(swapped, c) != int(m["O"])]
    assert len(bad) == 16, len(bad)        # the two evaluation codes with A != B, each 4 x (Abar, Bbar)
