"""The PLB beside the kit's sg13g2_mux2_1 (omtile.signoff.compare): its figures, their Liberty
gap and their cross-check (the step's gate).

One report is made per module (both cells extracted by klayout-pex into a temporary build
folder, both corners simulated, the cross-check run); the tests read it.
"""
from __future__ import annotations

import copy
import json
import math
import re

import pytest

from omtile import spec
from omtile.signoff import compare as cmp
from omtile.signoff.kit import SignoffError

REF = spec.load()["kit"]["reference_cell"]
PLB = spec.load()["compare"]["cell"]


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("compare_build")


@pytest.fixture(scope="module")
def report(build) -> dict:
    return cmp.compare(build)


def corner_figs(cell: str) -> list[str]:
    return cmp.CORNER_FIGS + (cmp.PROTOCOL_FIGS if cell == PLB else [])


# ------------------------------------------------------------------------------ the report

def test_report_runs_at_typ_and_slow(report, build):
    assert report["corners"] == ["typ", "slow"]
    assert set(report["cells"]) == {PLB, REF}
    for name, cd in report["cells"].items():
        assert set(cd["corners"]) == {"typ", "slow"}
        for c in ("typ", "slow"):
            assert set(corner_figs(name)) <= set(cd["corners"][c])
    # written with its run stamp, and the file holds what was returned
    saved = json.loads((build / "results" / PLB / "compare.json").read_text())
    assert saved == json.loads(json.dumps(report))
    for k in ("command", "date", "commit"):
        assert report["run"][k]


def test_figures_positive_and_finite(report):
    for name, cd in report["cells"].items():
        assert math.isfinite(cd["area_um2"]) and cd["area_um2"] > 0
        for c, f in cd["corners"].items():
            for k in corner_figs(name):
                assert math.isfinite(f[k]), (name, c, k)
                if "vdd" not in k:                     # the PLB's VDD delivers ~0 (see below)
                    assert f[k] > 0, (name, c, k, f[k])
            # the slow corner is slower
        assert cd["corners"]["slow"]["delay_rise_ps"] > cd["corners"]["typ"]["delay_rise_ps"]
        assert cd["corners"]["slow"]["delay_fall_ps"] > cd["corners"]["typ"]["delay_fall_ps"]


def test_units_named(report):
    for k in cmp.UNITS:
        assert report["units"][k] == cmp.UNITS[k]


def test_areas(report):
    t = spec.load()["template"]
    assert report["cells"][PLB]["area_um2"] == pytest.approx(t["pitch_x"] * t["pitch_y"], abs=1e-9)
    w, h = cmp.lef_size(REF)
    assert report["cells"][REF]["area_um2"] == pytest.approx(w * h, abs=1e-9)
    assert "SIZE" in report["cells"][REF]["area_source"]


def test_plb_energy_from_drivers_not_vdd(report):
    for c in ("typ", "slow"):
        p = report["cells"][PLB]["corners"][c]
        r = report["cells"][REF]["corners"][c]
        assert abs(p["energy_vdd_fj"]) < 0.01 * p["energy_drv_fj"]
        assert abs(p["protocol_energy_vdd_fj"]) < 0.01 * p["protocol_energy_drv_fj"]
        # the kit cell draws most of its energy from its VDD
        assert r["energy_vdd_fj"] > 0.5 * r["energy_fj"]
        # drivers' supplies deliver at least the net (ideal sources take energy back)
        assert p["energy_drv_fj"] > p["energy_fj"]


def test_markdown(report):
    md = cmp.markdown(report)
    run = report["run"]
    rows = [ln for ln in md.splitlines() if ln.startswith("| ") and not ln.startswith("| figure")]
    assert len(rows) >= 1 + 2 * (len(cmp.CORNER_FIGS) + len(cmp.PROTOCOL_FIGS))
    for ln in rows:
        assert run["command"] in ln and run["date"] in ln, ln
    assert "dual-rail" in md
    assert "not from its VDD" in md
    assert "over one full cycle" in md
    assert "pre-discharge" in md
    assert "Cross-check" in md and report["crosscheck"]["verdict"] in md


# ----------------------------------------------------------------------- the kit Liberty

def test_mux2_1_typ_delay_near_kit_liberty(report):
    gap_max = spec.load()["compare"]["liberty_gap_max"]
    lib = report["liberty"]["typ"]
    m = report["cells"][REF]["corners"]["typ"]
    for k in ("delay_rise_ps", "delay_fall_ps"):
        assert lib[k] > 0
        gap = m[k] / lib[k] - 1
        print(f"{REF} typ {k}: extracted {m[k]:.1f} ps, kit Liberty {lib[k]:.1f} ps, gap {100 * gap:+.1f} %")
        assert abs(gap) <= gap_max, (k, m[k], lib[k])


def test_mux2_1_typ_supply_energy_near_kit_liberty(report):
    """The energy bench against the kit's own numbers: VDD energy of one cycle vs the Liberty's
    internal rise + fall energy plus C_load VDD^2."""
    gap_max = spec.load()["compare"]["liberty_gap_max"]
    lib = report["liberty"]["typ"]
    e = report["cells"][REF]["corners"]["typ"]["energy_vdd_fj"]
    gap = e / lib["energy_vdd_fj"] - 1
    print(f"{REF} typ VDD energy per cycle: extracted {e:.2f} fJ, kit Liberty {lib['energy_vdd_fj']:.2f} fJ, "
          f"gap {100 * gap:+.1f} %")
    assert abs(gap) <= gap_max


def test_liberty_reader_at_table_corner():
    """At the table's first index pair the interpolation returns the table's first entry,
    read here from the Liberty text by a plain search."""
    path = cmp.kit_liberty("typ")
    text = path.read_text()
    cell = text[text.index(f"cell ({REF})"):]
    arc = cell[cell.index('related_pin : "A0"'):]
    out = {}
    for kind in ("cell_rise", "cell_fall"):
        blk = arc[arc.index(kind):]
        i1 = float(re.search(r'index_1 \("([^,"]+)', blk).group(1))
        i2 = float(re.search(r'index_2 \("([^,"]+)', blk).group(1))
        v = float(re.search(r'values \( \\\s*"([^,"]+)', blk).group(1))
        out[kind] = (i1, i2, v)
    s1, l1, _ = out["cell_rise"]
    r = cmp.liberty_reference(REF, "A0", "X", "typ", s1 * 1000, l1 * 1000)
    assert r["delay_rise_ps"] == pytest.approx(out["cell_rise"][2] * 1000, rel=1e-9)
    assert r["delay_fall_ps"] == pytest.approx(out["cell_fall"][2] * 1000, rel=1e-9)


def _kit_cell_text(text: str) -> tuple[int, int]:
    """(start, end) of the reference cell's group in the kit Liberty text (to its next cell)."""
    a = text.index(f"cell ({REF})")
    return a, text.index("\n  cell (", a + 1)


def _garble(text: str, how: str) -> str:
    a, z = _kit_cell_text(text)
    body = text[a:z]
    if how == "truncated":              # the file ends inside the reference cell
        return text[:a + len(body) // 2]
    if how == "text_in_table":          # a table entry that is no number
        i = body.index("values (")
        j = body.index('"', i) + 1
        return text[:a] + body[:j] + "fast, " + body[j:] + text[z:]
    if how == "no_arc":                 # the A0 -> X timing group renamed away
        pin = spec.load()["compare"]["reference"]["pin"]
        assert f'related_pin : "{pin}";' in body
        return text[:a] + body.replace(f'related_pin : "{pin}";', 'related_pin : "nopin";', 1) + text[z:]
    if how == "no_cell":
        return text[:a] + body.replace(f"cell ({REF})", "cell (nokit_mux2_1)", 1) + text[z:]
    raise ValueError(how)


@pytest.mark.parametrize("how", ["truncated", "text_in_table", "no_arc", "no_cell"])
def test_garbled_kit_liberty_fails_the_step_naming_the_file(tmp_path, monkeypatch, how):
    """A garbled copy of the kit Liberty (read with liberty-parser) fails the compare step
    before any extraction, and the error names the copy."""
    from omtile import flow
    src = cmp.kit_liberty("typ")
    bad = tmp_path / f"garbled_{how}_{src.name}"
    text = _garble(src.read_text(), how)
    assert text != src.read_text()
    bad.write_text(text)
    real = cmp.kit_liberty
    monkeypatch.setattr(cmp, "kit_liberty", lambda c: bad if c == "typ" else real(c))
    with pytest.raises(SignoffError, match=re.escape(bad.name)):
        cmp.liberty_reference(REF, "A0", "X", "typ", spec.load()["bench"]["input_slew_ps"],
                              spec.load()["bench"]["load_ff"])
    build = tmp_path / "build"
    assert flow.run_steps(["compare"], build, [PLB]) == 1
    from omtile import runinfo
    res = json.loads(runinfo.result_path("compare", build, PLB).read_text())
    assert res["verdict"] == "error" and bad.name in res["error"], res.get("error")
    assert not (build / "compare" / f"pex_{REF}").exists()      # stopped before any extraction


# --------------------------------------------------------------------------- cross-check

def test_crosscheck_passes_on_real_data(report):
    xc = report["crosscheck"]
    bad = [r for r in xc["rows"] if not r["ok"]]
    assert xc["verdict"] == "pass", bad
    figs = {(r["cell"], r["corner"], r["figure"]) for r in xc["rows"]}
    for name in (PLB, REF):
        assert (name, "-", "area_um2") in figs
        for c in ("typ", "slow"):
            for k in corner_figs(name):
                assert (name, c, k) in figs, (name, c, k)
    assert report["verdict"] == "pass"


def test_crosscheck_fails_on_halved_delay(report, build):
    bad = copy.deepcopy(report)
    bad["cells"][REF]["corners"]["typ"]["delay_rise_ps"] /= 2
    xc = cmp.crosscheck(bad, build)
    assert xc["verdict"] == "fail"
    failed = {(r["cell"], r["corner"], r["figure"]) for r in xc["rows"] if not r["ok"]}
    assert (REF, "typ", "delay_rise_ps") in failed
    # the Liberty gap, recomputed from the halved delay, no longer matches the stored gap
    assert failed <= {(REF, "typ", "delay_rise_ps"), (REF, "typ", "gap_rise")}


def test_crosscheck_fails_on_rise_fall_swap(report, build):
    # swap where rise and fall differ most; the swap must be larger than the tolerance,
    # otherwise this test cannot show anything and fails
    tol = spec.load()["compare"]["xcheck"]
    best = max(((n, c) for n in (PLB, REF) for c in ("typ", "slow")),
               key=lambda nc: abs(report["cells"][nc[0]]["corners"][nc[1]]["delay_rise_ps"]
                                  - report["cells"][nc[0]]["corners"][nc[1]]["delay_fall_ps"]))
    f = report["cells"][best[0]]["corners"][best[1]]
    assert abs(f["delay_rise_ps"] - f["delay_fall_ps"]) > max(
        tol["delay_rel"] * max(f["delay_rise_ps"], f["delay_fall_ps"]), tol["delay_abs_ps"])
    bad = copy.deepcopy(report)
    g = bad["cells"][best[0]]["corners"][best[1]]
    g["delay_rise_ps"], g["delay_fall_ps"] = g["delay_fall_ps"], g["delay_rise_ps"]
    xc = cmp.crosscheck(bad, build)
    assert xc["verdict"] == "fail"
    failed = {(r["cell"], r["corner"], r["figure"]) for r in xc["rows"] if not r["ok"]}
    assert {(best[0], best[1], "delay_rise_ps"), (best[0], best[1], "delay_fall_ps")} <= failed


# ------------------------------------------------------------------------------ helpers

def test_high_intervals():
    lv = [(0.0, 0), (1.0, 1), (3.0, 0)]
    assert cmp.high_intervals(lv, 0.5, 5.0) == [(1.0, 3.0)]
    lv = [(0.0, 1), (1.0, 0), (3.0, 1)]
    assert cmp.high_intervals(lv, 0.5, 5.0) == [(0.5, 1.0), (3.0, 5.0)]
    assert cmp.high_intervals([(0.0, 0)], 0.5, 5.0) == []


# ------------------------------------------------------------------------- missing kit cell

def test_missing_kit_cell_raises(tmp_path):
    with pytest.raises(SignoffError, match="nokit_mux2_1"):
        cmp.kit_cell_gds("nokit_mux2_1", tmp_path / "x.gds")
    with pytest.raises(SignoffError, match="nokit_mux2_1"):
        cmp.lef_size("nokit_mux2_1")
    with pytest.raises(SignoffError, match="nokit_mux2_1"):
        cmp.compare(tmp_path, ref_cell="nokit_mux2_1")
    assert not (tmp_path / "results" / PLB / "compare.json").exists()


# ------------------------------------------------------------------ the Liberty gaps' own check

def _gap_data(gaps: dict[str, float] | None = None) -> dict:
    """A report holding only what the gap rows read: the kit cell's figures at one corner, its
    Liberty values and the gaps computed from them (then the overrides)."""
    fig = {"delay_rise_ps": 110.0, "delay_fall_ps": 130.0, "cin_ff": 2.2, "energy_vdd_fj": 30.0}
    lib = {"delay_rise_ps": 100.0, "delay_fall_ps": 140.0, "cin_ff": 2.0, "energy_vdd_fj": 25.0}
    for key, f in cmp.GAPS:
        lib[key] = fig[f] / lib[f] - 1
    lib.update(gaps or {})
    return {"reference": REF, "corners": ["typ"], "cells": {REF: {"corners": {"typ": fig}}},
            "liberty": {"typ": lib}}


def test_gap_rows_pass_on_their_own_figures():
    rows = cmp.liberty_gap_rows(_gap_data())
    assert [r["figure"] for r in rows] == [k for k, _f in cmp.GAPS]
    assert all(r["ok"] for r in rows), rows


@pytest.mark.parametrize("key", [k for k, _f in cmp.GAPS])
@pytest.mark.parametrize("sign", [+1, -1], ids=["above", "below"])
def test_gap_row_just_inside_and_just_past_the_specs_tolerance(key, sign):
    """One reported gap off by 0.95 and by 1.05 of spec compare.xcheck.gap_abs, the other gaps
    exact: only that row fails, and only past the tolerance."""
    tol = spec.load()["compare"]["xcheck"]["gap_abs"]
    true = _gap_data()["liberty"]["typ"][key]
    for f, ok in ((0.95, True), (1.05, False)):
        rows = cmp.liberty_gap_rows(_gap_data({key: true + sign * f * tol}))
        bad = [r["figure"] for r in rows if not r["ok"]]
        assert bad == ([] if ok else [key]), (f, rows)


def test_gap_tolerance_written_is_the_one_judged(monkeypatch):
    """The row states the tolerance it was judged with: with the spec's gap_abs set wide, a gap
    off by half of it passes and the row says that width; set narrow, the same gap fails."""
    x = spec.load()["compare"]["xcheck"]
    off = {"gap_rise": _gap_data()["liberty"]["typ"]["gap_rise"] + 0.05}
    monkeypatch.setitem(x, "gap_abs", 0.1)
    r = next(r for r in cmp.liberty_gap_rows(_gap_data(off)) if r["figure"] == "gap_rise")
    assert r["ok"] and r["tol_abs"] == 0.1
    monkeypatch.setitem(x, "gap_abs", 0.01)
    r = next(r for r in cmp.liberty_gap_rows(_gap_data(off)) if r["figure"] == "gap_rise")
    assert not r["ok"] and r["tol_abs"] == 0.01


@pytest.mark.parametrize("bad", [None, math.nan, "x"])
def test_gap_row_without_a_number_fails(bad):
    rows = cmp.liberty_gap_rows(_gap_data({"gap_cin": bad}))
    assert [r["figure"] for r in rows if not r["ok"]] == ["gap_cin"]
