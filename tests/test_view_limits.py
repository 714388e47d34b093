"""The views gate at its limits: each committed Liberty figure within the spec's relative term
(limits.liberty_regen_rel) or, for a time-table entry, the larger of that and the absolute term
(limits.liberty_regen_abs_ps), checked just inside and just past on both sides; and a missing
committed LEF or Liberty fails the views step.

The characterisation inputs are the samples in tests/cases/views (written for these tests, not
simulation results); the limits are the spec's own, read here, not restated.
"""
from __future__ import annotations

import copy
import json
import shutil
from pathlib import Path

import pytest

from conftest import CELL, ROOT, result, run_flow, work
from omtile import spec
from omtile.signoff import views as v

CASES = Path(__file__).parent / "cases" / "views"
DELTA = 0.05            # just inside: 0.95 of the tolerance; just past: 1.05 of it


def char(corner: str = "typ") -> dict:
    return json.loads((CASES / f"char_{corner}.json").read_text())


@pytest.fixture(autouse=True)
def sample_axes(monkeypatch):
    """The writer checks a characterisation against the spec's axes: set the loaded spec's
    axes to the sample's own."""
    b = spec.load()["bench"]
    c = char()
    monkeypatch.setitem(b, "slews_ps", c["slews_ps"])
    monkeypatch.setitem(b, "loads_ff", c["loads_ff"])


def rel() -> float:
    return float(spec.limits()["liberty_regen_rel"])


def abs_ps() -> float:
    return float(spec.limits()["liberty_regen_abs_ps"])


def problems(tmp_path: Path, change) -> list[str]:
    c = char()
    regen = v.write_liberty(c, tmp_path / "regen.lib")
    c2 = copy.deepcopy(c)
    change(c2)
    committed = v.write_liberty(c2, tmp_path / "committed.lib")
    return v.check_liberty(committed, regen)


def _largest(c: dict, kind: str) -> tuple[int, int, int]:
    """(arc, slew index, load index) of the largest entry of a table kind."""
    return max(((k, i, j) for k, a in enumerate(c["arcs"]) for i, row in enumerate(a[kind])
                for j, _x in enumerate(row)),
               key=lambda t: abs(c["arcs"][t[0]][kind][t[1]][t[2]]))


@pytest.mark.parametrize("sign", [+1, -1], ids=["above", "below"])
def test_delay_relative_term_just_inside_and_just_past(tmp_path, sign):
    """The largest cell_fall entry, where the relative term is the larger one: scaled by
    1 +/- 0.95 rel it passes, by 1 +/- 1.05 rel it fails, naming that entry."""
    c = char()
    k, i, j = _largest(c, "cell_fall")
    x = c["arcs"][k]["cell_fall"][i][j]
    assert rel() * abs(x) * (1 - DELTA) > abs_ps(), "premise: the relative term decides here"

    def scaled(f):
        def ch(c2):
            c2["arcs"][k]["cell_fall"][i][j] = x * (1 + sign * f * rel())
        return ch
    assert problems(tmp_path, scaled(1 - DELTA)) == []
    p = problems(tmp_path, scaled(1 + DELTA))
    assert len(p) == 1 and "cell_fall" in p[0] and f"values[{i}][{j}]" in p[0], p


@pytest.mark.parametrize("sign", [+1, -1], ids=["above", "below"])
def test_delay_absolute_term_just_inside_and_just_past(tmp_path, sign):
    """The smallest cell_rise entry, where the absolute term is the larger one: moved by
    0.95 abs it passes, by 1.05 abs it fails."""
    c = char()
    k, i, j = min(((k, i, j) for k, a in enumerate(c["arcs"]) for i, row in enumerate(a["cell_rise"])
                   for j, _x in enumerate(row)), key=lambda t: c["arcs"][t[0]]["cell_rise"][t[1]][t[2]])
    x = c["arcs"][k]["cell_rise"][i][j]
    assert rel() * abs(x) < abs_ps() * (1 - DELTA), "premise: the absolute term decides here"

    def moved(f):
        def ch(c2):
            c2["arcs"][k]["cell_rise"][i][j] = x + sign * f * abs_ps()
        return ch
    assert problems(tmp_path, moved(1 - DELTA)) == []
    p = problems(tmp_path, moved(1 + DELTA))
    assert len(p) == 1 and "cell_rise" in p[0] and f"values[{i}][{j}]" in p[0], p


FIGURES = {
    # name: (getter/setter path, text in the problem)
    "capacitance": (lambda c: (c["pin_cap_ff"], "B"), "pin(B)/capacitance"),
    "energy": (lambda c: (c["arcs"][3]["rise_energy_fj"][2], 0), "rise_power"),
    "leakage": (lambda c: (c, "leakage_nw"), "cell_leakage_power"),
    "area": (lambda c: (c, "area_um2"), "area"),
    "transition_largest": (lambda c: (c["arcs"][_largest(c, "rise_transition")[0]]["rise_transition"]
                                      [_largest(c, "rise_transition")[1]], _largest(c, "rise_transition")[2]),
                           "rise_transition"),
}


@pytest.mark.parametrize("sign", [+1, -1], ids=["above", "below"])
@pytest.mark.parametrize("fig", list(FIGURES))
def test_other_figures_relative_term_just_inside_and_just_past(tmp_path, fig, sign):
    where, text = FIGURES[fig]
    c = char()
    holder, key = where(c)
    x = holder[key]
    if fig.startswith("transition"):
        assert rel() * abs(x) * (1 - DELTA) > abs_ps(), "premise: the relative term decides here"

    def scaled(f):
        def ch(c2):
            h, kk = where(c2)
            h[kk] = x * (1 + sign * f * rel())
        return ch
    assert problems(tmp_path, scaled(1 - DELTA)) == []
    p = problems(tmp_path, scaled(1 + DELTA))
    assert len(p) == 1 and text in p[0], p


def test_relative_term_is_the_specs(tmp_path, monkeypatch):
    """The same change passes or fails as the spec's relative term is set above or below it."""
    c = char()
    k, i, j = _largest(c, "cell_fall")
    x = c["arcs"][k]["cell_fall"][i][j]
    r0 = rel()

    def ch(c2):
        c2["arcs"][k]["cell_fall"][i][j] = x * (1 + 2 * r0)
    assert problems(tmp_path, ch)
    monkeypatch.setitem(spec.load()["limits"], "liberty_regen_rel", 3 * r0)
    assert problems(tmp_path, ch) == []


# ------------------------------------------------------------------ missing committed views

def _views_files() -> dict[str, str]:
    cell = spec.cell(CELL)["name"]
    out = {"lef": f"{cell}.lef"}
    for c, d in spec.corners().items():
        out[f"liberty_{c}"] = f"{cell}_{d['liberty']}.lib"
    return out


@pytest.mark.parametrize("which", list(_views_files()))
def test_missing_committed_view_fails_the_views_step(which, tmp_path, signoff_build):
    """A copy of the tree with one committed view deleted: the views step fails and names it;
    the other views are still compared."""
    tree = tmp_path / "tree"
    for d in ("src", "cells", "spec", "docs"):
        shutil.copytree(ROOT / d, tree / d, ignore=shutil.ignore_patterns("__pycache__"))
    name = _views_files()[which]
    (tree / "cells" / spec.cell(CELL)["name"] / name).unlink()
    build = tree / "build"
    shutil.copytree(work(signoff_build) / "char", work(build) / "char")
    r = run_flow(["gds", "views"], build, root=tree)
    res = result(build, "views")
    assert r.returncode == 1 and res["verdict"] == "fail", r.stdout
    assert any(name in p and "missing" in p for p in res["problems"][which]), res["problems"]
    for other in _views_files():
        if other != which:
            assert res["problems"][other] == [], (other, res["problems"][other])
