"""The sta gate (omtile.signoff.sta): OpenSTA reads every committed Liberty of the cell beside the
kit Liberty of its corner without a warning, and finds a path on every arc of the cell table.

Planted faults, each on one corner's file while the other corner's file stays as committed: a
garbled line (fails naming the file and the line), an unknown timing_sense (an OpenSTA warning),
an arc moved to another input (No paths found), a missing file; and the gate's own failure modes
(no marker, an unread report, no `arcs` in the cell table, OpenSTA not on PATH).
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from conftest import ROOT
from omtile import spec
from omtile.signoff import sta
from omtile.signoff.kit import SignoffError

CT = spec.cell(next(iter(spec.cells())))   # the PLB: the first cell of the table
CELL = CT["name"]
CDIR = ROOT / "cells" / CELL
CORNERS = list(spec.corners())


def lib_name(corner: str) -> str:
    return f"{CELL}_{spec.corners()[corner]['liberty']}.lib"


@pytest.fixture(scope="module")
def committed(tmp_path_factory) -> dict:
    return sta.check_cell(CT, CDIR, tmp_path_factory.mktemp("sta"))


@pytest.fixture(scope="module")
def present(committed) -> dict:
    """The cell table with the arcs that the committed Liberty has (for the planted cases, so that
    each fails on its plant alone)."""
    found = set()
    for r in committed["libraries"].values():
        found |= {(a["from"], a["to"]) for a in r["found_arcs"]}
    t = dict(CT)
    t["arcs"] = [a for a in CT["arcs"] if (a["related"], a["out"]) in found]
    assert t["arcs"], "no arc of the cell table is found in the committed Liberty"
    return t


def copy_cell(tmp: Path) -> Path:
    d = tmp / CELL
    d.mkdir()
    for c in CORNERS:
        shutil.copyfile(CDIR / lib_name(c), d / lib_name(c))
    return d


def test_committed_liberties_read_silently_and_have_every_arc(committed):
    """A pass on the committed Liberty: read without a warning, a path on every arc of the cell
    table (data and select arcs), both edges, in every corner's file."""
    assert set(committed["libraries"]) == {lib_name(c) for c in CORNERS}
    want = {(a, o, e) for a, o in sta.expected_arcs(CT) for e in ("rise", "fall")}
    assert any(a in ("S", "Sbar") for a, _o, _e in want)       # the select arcs are checked
    for r in committed["libraries"].values():
        assert not [p for p in r["problems"] if "OpenSTA:" in p], r["problems"]
        assert {(a["from"], a["to"], a["edge"]) for a in r["found_arcs"]} == want, r
    assert committed["verdict"] == "pass" and not committed["problems"] and not committed["missing_arcs"]


@pytest.mark.parametrize("corner", CORNERS)
def test_garbled_liberty_fails_naming_file_and_line(tmp_path, present, corner):
    d = copy_cell(tmp_path)
    f = d / lib_name(corner)
    lines = f.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if "direction : input" in ln)
    lines[k] = "      direction : input ;; {"
    f.write_text("\n".join(lines) + "\n")
    r = sta.check_cell(present, d, tmp_path / "run")
    assert r["verdict"] == "fail"
    bad = r["libraries"][f.name]["problems"]
    assert any(f.name in p and re.search(rf"\bline {k + 1}\b", p) for p in bad), bad
    others = [n for n in r["libraries"] if n != f.name]
    assert others and all(r["libraries"][n]["verdict"] == "pass" for n in others)


@pytest.mark.parametrize("corner", CORNERS)
def test_planted_warning_fails(tmp_path, present, corner):
    d = copy_cell(tmp_path)
    f = d / lib_name(corner)
    lines = f.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if "timing_sense" in ln)
    lines[k] = lines[k].split(":")[0] + ": positive_unat;"
    f.write_text("\n".join(lines) + "\n")
    r = sta.check_cell(present, d, tmp_path / "run")
    assert r["verdict"] == "fail"
    bad = r["libraries"][f.name]["problems"]
    assert any("Warning" in p and "positive_unat" in p for p in bad), bad
    others = [n for n in r["libraries"] if n != f.name]
    assert all(r["libraries"][n]["verdict"] == "pass" for n in others)


def test_arc_moved_to_another_input_fails(tmp_path, present):
    """The first arc of the table re-pointed at another input of the same output: OpenSTA
    finds no path from the arc's input."""
    pairs = sta.expected_arcs(present)
    a, o = pairs[0]
    other = next(x for x, y in pairs if y == o and x != a)
    d = copy_cell(tmp_path)
    f = d / lib_name(CORNERS[0])
    text = f.read_text()
    assert f'related_pin : "{a}";' in text
    f.write_text(text.replace(f'related_pin : "{a}";', f'related_pin : "{other}";'))
    r = sta.check_cell(present, d, tmp_path / "run")
    assert r["verdict"] == "fail"
    assert {"from": a, "to": o} in r["missing_arcs"]
    assert any(f"No paths found from {a}" in p for p in r["libraries"][f.name]["problems"])


@pytest.mark.parametrize("corner", CORNERS)
def test_missing_liberty_fails(tmp_path, present, corner):
    d = copy_cell(tmp_path)
    (d / lib_name(corner)).unlink()
    r = sta.check_cell(present, d, tmp_path / "run")
    assert r["verdict"] == "fail"
    assert any("committed Liberty missing" in p and lib_name(corner) in p for p in r["problems"])


def test_no_liberty_at_all_fails(tmp_path, present):
    (tmp_path / CELL).mkdir()
    r = sta.check_cell(present, tmp_path / CELL, tmp_path / "run")
    assert r["verdict"] == "fail" and any("no committed Liberty" in p for p in r["problems"])


def test_liberty_of_no_corner_fails(tmp_path, present):
    d = copy_cell(tmp_path)
    shutil.copyfile(d / lib_name(CORNERS[0]), d / f"{CELL}_nokit.lib")
    r = sta.check_cell(present, d, tmp_path / "run")
    assert r["verdict"] == "fail"
    assert any("no spec corner" in p for p in r["libraries"][f"{CELL}_nokit.lib"]["problems"])


def test_cell_table_without_arcs_cannot_run():
    t = {k: v for k, v in CT.items() if k != "arcs"}
    with pytest.raises(SignoffError, match="arcs"):
        sta.expected_arcs(t)
    with pytest.raises(SignoffError, match="not input -> output"):
        sta.expected_arcs({**CT, "arcs": [{**CT["arcs"][0], "related": CT["arcs"][0]["out"],
                                           "out": CT["arcs"][0]["related"]}]})
    with pytest.raises(SignoffError, match="not a table"):
        sta.expected_arcs({**CT, "arcs": [["A", "O"]]})                 # the provisional pair list
    # several arcs of one pair (select arcs with different when) are one pair to check
    pairs = sta.expected_arcs(CT)
    assert len(pairs) == len(set(pairs)) == len({(a["related"], a["out"]) for a in CT["arcs"]})


def _report(a: str, o: str) -> str:
    return (f"Startpoint: {a} (input port)\nEndpoint: {o} (output port)\n"
            f"           0.0100   data arrival time\n")


def test_judge_needs_the_marker_and_readable_reports():
    arcs = sta.expected_arcs(CT)[:1]
    a, o = arcs[0]
    good = "".join(f"{sta.ARC_MARK} {a} {o} {e}\n{_report(a, o)}" for e in ("rise", "fall"))
    assert sta.judge(0, good + sta.DONE + "\n", arcs, "x")["problems"] == []
    assert any("marker" in p or "last line" in p for p in sta.judge(0, good, arcs, "x")["problems"])
    assert sta.judge(1, good + sta.DONE + "\n", arcs, "x")["problems"]
    odd = good.replace("data arrival time", "arrival")
    assert any("unreadable" in p for p in sta.judge(0, odd + sta.DONE + "\n", arcs, "x")["problems"])
    half = f"{sta.ARC_MARK} {a} {o} rise\n{_report(a, o)}{sta.DONE}\n"
    assert any("no report" in p for p in sta.judge(0, half, arcs, "x")["problems"])
    warn = good + "Warning 1245: x.lib line 3, unknown timing_sense.\n" + sta.DONE + "\n"
    assert any("line 3" in p for p in sta.judge(0, warn, arcs, "x")["problems"])
    err = good + sta.DONE + "\n--- stderr ---\nsomething\n"
    assert sta.judge(0, err, arcs, "x")["problems"]


def test_missing_opensta_cannot_run(tmp_path, monkeypatch, present):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SignoffError, match="sta"):
        sta.run_sta(sta.tcl_script([], None, None, []), tmp_path, "x")
