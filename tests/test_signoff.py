"""The remaining steps of the PLB's sign-off, from the session's run of the whole flow."""
from __future__ import annotations

import pytest

from conftest import CELL, ROOT, result, work
from omtile import flow, spec, unmet


def test_every_step_ran(signoff_build):
    out = (signoff_build / "flow.out").read_text()
    for s in flow.STEPS:
        assert f"[{s:8s}]" in out, s
    for s in flow.TILE_STEPS:
        assert f"[{s:8s}] {flow.TILE}:" in out, s
    assert "wall time per step" in out


def test_char_views_xcheck_xor_compare_pass(signoff_build):
    for s in ("char", "views", "sta", "xcheck", "xor", "compare"):
        r = result(signoff_build, s)
        assert r["verdict"] == "pass", (s, r.get("error") or r.get("problems") or r.get("failed"))


def test_resim_within_its_limit(signoff_build):
    r = result(signoff_build, "xcheck")["resim"]
    assert r["verdict"] == "pass"
    assert r["pin"] == "A" and r["out"] == "O"


def test_plb_equals_no_kit_cell(signoff_build):
    r = result(signoff_build, "xor")
    assert r["equal_to"] == [] and r["kit_cells_compared"] > 50


def test_unmet_list_parses_and_names_the_open_rows():
    ids = {r["id"] for r in unmet.rows()}
    for must in ("R2-dff", "R2-switch", "R2-mixed-tile", "R2-dff-report",
                 "R4-parity5-bits", "R4-parity8-bits", "R4-lef-blocks", "R5-balance-parity5-via",
                 "R5-balance-parity8-via", "R5-delay-ratio-parity5", "R5-delay-ratio-parity8", "R5-ned-nsd",
                 "next-release"):
        assert must in ids, must
    # built and caught (tests/test_mapping.py, tests/test_mapping_faults.py; the via arrays:
    # tests/test_via_array.py, test_macro_lef.py, test_macro_liberty.py, make arrays): off the list
    for gone in ("R3-mapping", "fault-bitstream-flip", "fault-via-deleted", "fault-bdd-merge",
                 "R2-driver", "R2-edge", "R5-plb-charge", "R4-parity5-via", "R4-parity8-via",
                 "R5-balance-arrays", "R5-area", "array-resim-vectors", "mapping-standin-drivers"):
        assert gone not in ids, gone


def _results(build, cells=None, tile=None, **override):
    """A results folder with a passing result for every step of every cell of the table
    (build/results/<cell>/<step>.json), then the overrides (on every cell)."""
    import json
    for c in cells or unmet.cells():
        (build / "results" / c).mkdir(parents=True, exist_ok=True)
        for s in unmet.steps():
            d = override.get(s, {"verdict": "pass"})
            if d is not None:
                (build / "results" / c / f"{s}.json").write_text(d if isinstance(d, str) else json.dumps(d))
    if cells is None if tile is None else tile:   # a whole-table run: the tile steps too
        (build / "results" / flow.TILE).mkdir(parents=True, exist_ok=True)
        for s in flow.TILE_STEPS:
            d = override.get(s, {"verdict": "pass"})
            if d is not None:
                (build / "results" / flow.TILE / f"{s}.json").write_text(d if isinstance(d, str) else json.dumps(d))
    return build


def test_unmet_printer_flags_an_unlisted_finding(tmp_path):
    import io
    _results(tmp_path, balance={"verdict": "fail", "limit": 0.01, "pairs": [
        {"pair": ["O", "Obar"], "c_ff": [1.0, 1.1], "mismatch": 0.09, "ok": False}]})
    buf = io.StringIO()
    unmet.print_list(tmp_path, out=buf)
    assert f"balance-{CELL}-O-Obar" in buf.getvalue() and "NOT IN docs/unmet.toml" in buf.getvalue()
    assert f"[step-{CELL}-balance] {CELL}: step balance: fail" in buf.getvalue()


def test_unmet_printer_reads_every_step_of_the_flow():
    assert unmet.steps() == flow.STEPS


def test_unmet_printer_passes_a_complete_run(tmp_path):
    import io
    _results(tmp_path)
    buf = io.StringIO()
    assert unmet.print_list(tmp_path, out=buf) == len(unmet.rows())
    assert "unmet in the newest run" not in buf.getvalue()


def test_unmet_printer_fails_without_results(tmp_path):
    import io
    buf = io.StringIO()
    with pytest.raises(unmet.UnmetError, match="no results"):
        unmet.print_list(tmp_path, out=buf)
    assert buf.getvalue() == ""          # nothing printed from a run that is not there


@pytest.mark.parametrize("step", ["gds", "compare"])
def test_unmet_printer_fails_when_one_result_is_missing(tmp_path, step):
    _results(tmp_path, **{step: None})
    with pytest.raises(unmet.UnmetError, match=f"result of step {step} of cell {CELL} missing"):
        unmet.findings(tmp_path)


@pytest.mark.parametrize("step", ["mixed", "energy"])
def test_unmet_printer_fails_when_a_tile_result_is_missing_or_garbled(tmp_path, step):
    _results(tmp_path, **{step: None})
    with pytest.raises(unmet.UnmetError, match=f"result of tile step {step} missing"):
        unmet.findings(tmp_path)
    _results(tmp_path, **{step: "{not json"})
    with pytest.raises(unmet.UnmetError, match=f"result of tile step {step} unreadable"):
        unmet.findings(tmp_path)


def test_unmet_printer_lists_a_failed_tile_step_and_skips_tiles_for_one_cell(tmp_path):
    _results(tmp_path, energy={"verdict": "fail"})
    assert [f["id"] for f in unmet.findings(tmp_path)] == [f"step-{flow.TILE}-energy"]
    # a run named to cells (flow --cell) has no tile steps: they are not read
    import shutil
    shutil.rmtree(tmp_path / "results" / flow.TILE)
    assert unmet.findings(tmp_path, list(unmet.cells())) == []


def test_unmet_printer_lists_the_energy_figures_past_their_goal(tmp_path):
    row = {"id": "R5-plb-ned-typ", "text": "omtile_plb: per-cycle NED 11.3 % > goal 1 %"}
    _results(tmp_path, energy={"verdict": "pass", "unmet": [row]})
    assert unmet.findings(tmp_path) == [row]


def test_unmet_printer_reads_every_cell_of_the_table(tmp_path, monkeypatch):
    """A second cell of the table without results fails the printer; a run named to one cell
    (flow --cell) is read for that cell alone; a step that does not apply (n/a) is a verdict."""
    monkeypatch.setattr(unmet, "cells", lambda: [CELL, "nocell"])
    _results(tmp_path, cells=[CELL], char={"verdict": "n/a", "reason": "no arcs"})
    with pytest.raises(unmet.UnmetError, match="of cell nocell missing"):
        unmet.findings(tmp_path)
    assert unmet.findings(tmp_path, [CELL]) == []
    _results(tmp_path, cells=["nocell"], tile=True, drc={"verdict": "fail"})
    assert [f["id"] for f in unmet.findings(tmp_path)] == ["step-nocell-drc"]


@pytest.mark.parametrize("bad", [{}, {"verdict": None}, {"verdict": "ok"}, [], "{not json"],
                         ids=["no-verdict", "null", "unknown", "not-a-table", "garbled"])
def test_unmet_printer_fails_on_a_result_without_verdict(tmp_path, bad):
    import json
    _results(tmp_path, drc=bad if isinstance(bad, str) else json.dumps(bad))
    with pytest.raises(unmet.UnmetError, match=f"result of step drc of cell {CELL}"):
        unmet.findings(tmp_path)


def test_unmet_cli_exits_non_zero_without_results(tmp_path):
    import os
    import subprocess
    import sys
    env = dict(os.environ, OMTILE_BUILD=str(tmp_path), PYTHONPATH=str(ROOT / "src"))
    p = subprocess.run([sys.executable, "-m", "omtile.unmet"], env=env, capture_output=True, text=True)
    assert p.returncode == 1 and "no results" in p.stderr
    _results(tmp_path)
    p = subprocess.run([sys.executable, "-m", "omtile.unmet"], env=env, capture_output=True, text=True)
    assert p.returncode == 0 and "LIST OF UNMET FIGURES" in p.stdout


def test_unmet_garbled_file_fails(tmp_path):
    import tomllib
    p = tmp_path / "u.toml"
    p.write_text('[[row]]\nid = "x"\nwhat = ""\nreason = "r"\n')
    with pytest.raises(ValueError, match="lacks 'what'"):
        unmet.rows(p)
    p.write_text('[[row]\nid = "x"')
    with pytest.raises(tomllib.TOMLDecodeError):
        unmet.rows(p)


def _copy_build(src, dst, *dirs):
    """A copy of some of the cell's work folders (and its results, for "results")."""
    import shutil
    for d in dirs:
        if d == "results":
            shutil.copytree(src / "results" / CELL, dst / "results" / CELL)
        else:
            shutil.copytree(work(src) / d, work(dst) / d)
    return dst


@pytest.mark.parametrize("bad", ["typ", "slow"])
def test_views_step_fails_when_one_corner_liberty_differs(signoff_build, tmp_path, monkeypatch, bad):
    """typ's Liberty off while slow is fine, and the reverse: the views step fails either way."""
    from omtile.signoff import views
    b = _copy_build(signoff_build, tmp_path / "b", "gds", "char")
    real = views.check_liberty

    def fake(committed, regenerated, *a, **k):
        probs = real(committed, regenerated, *a, **k)
        return probs + (["planted difference"] if bad in committed.name else [])
    monkeypatch.setattr(views, "check_liberty", fake)
    r = flow.Flow(b, CELL).step_views()
    assert r["verdict"] == "fail"
    other = "slow" if bad == "typ" else "typ"
    assert r["problems"][f"liberty_{bad}"] and not r["problems"][f"liberty_{other}"]


@pytest.mark.parametrize("bad", ["typ", "slow"])
def test_xcheck_step_fails_when_one_corner_fails(signoff_build, tmp_path, monkeypatch, bad):
    from omtile.signoff import xcheck
    b = _copy_build(signoff_build, tmp_path / "b", "pex", "char", "lvs", "results")   # lvs: the antenna check's .lvsdb
    real = xcheck.crosscheck

    def fake(char, net, run_dir, cell_table=None):
        r = real(char, net, run_dir, cell_table)
        if char["corner"] == bad:
            r = dict(r, verdict="fail", ok=False, failed=["planted"])
        return r
    monkeypatch.setattr(xcheck, "crosscheck", fake)
    r = flow.Flow(b, CELL).step_xcheck()
    assert r["verdict"] == "fail"
    other = "slow" if bad == "typ" else "typ"
    assert r[bad]["crosscheck"]["verdict"] == "fail" and r[other]["crosscheck"]["verdict"] == "pass"


# ---- the array macros' findings (unmet.array_findings: CI's OMTILE_ARRAYS_BUILD) --------------

def _arrays(tmp_path, arrays: dict, ref: dict | None = None):
    import json
    (tmp_path / "a" / "results").mkdir(parents=True)
    (tmp_path / "a" / "results" / "arrays.json").write_text(json.dumps({"verdict": "pass", "arrays": arrays}))
    if ref is None:
        return tmp_path / "a", None
    (tmp_path / "r" / "results").mkdir(parents=True)
    (tmp_path / "r" / "results" / "reference.json").write_text(json.dumps({"verdict": "pass", "functions": ref}))
    return tmp_path / "a", tmp_path / "r"


def _array(ed_ps: float, misses: list[str]) -> dict:
    return {"verdict": "pass", "sim": {"balance": {"misses": [{"text": t} for t in misses]},
                                       "check": {"corners": {"typ": {"figures": {"eval_delay_ps": {
                                           "worst": ed_ps, "worst_at": "vector 1 after 0"}}}}}}}


def test_array_findings_name_each_miss_and_only_the_misses(tmp_path):
    goal = spec.load()["array_sim"]["delay_ratio_goal"]
    rd = 100.0
    a, r = _arrays(tmp_path, {"f1": _array(goal * rd * 1.001, ["f1 unbalanced"]),
                              "f2": _array(goal * rd * 0.999, [])},
                   {"f1": {"delay": {"typ": {"delay_ps": rd}}}, "f2": {"delay": {"typ": {"delay_ps": rd}}}})
    got = unmet.array_findings(a, r)
    assert [f["id"] for f in got] == ["R5-balance-f1-via", "R5-delay-ratio-f1"]
    assert "f1 unbalanced" in got[0]["text"] and "> 3 x" in got[1]["text"]


def test_array_findings_list_a_failed_array_and_fail_without_their_result(tmp_path):
    a, _ = _arrays(tmp_path, {"f1": {"verdict": "error", "error": "cannot draw"}})
    assert [f["id"] for f in unmet.array_findings(a)] == ["step-arrays-f1"]
    with pytest.raises(unmet.UnmetError, match="arrays run"):
        unmet.array_findings(tmp_path / "none")
    (a / "results" / "arrays.json").write_text("{garbled")
    with pytest.raises(unmet.UnmetError, match="unreadable"):
        unmet.array_findings(a)
    a2, _ = _arrays(tmp_path / "x", {})
    with pytest.raises(unmet.UnmetError, match="no array"):
        unmet.array_findings(a2)
