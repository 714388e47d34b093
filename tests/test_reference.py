"""The reference builds of R5 (omtile.reference): the Verilog writer against the mapping's
evaluator, one ORFS run of each function of spec [reference] (side by side, about a minute), and
damaged copies of its outputs: a failed tool, a missing report, a garbled number, figures just past
their cross-check limits and a planted wrong function must each fail, naming the cause."""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import KIT, ROOT
from omtile import reference as ref
from omtile import runinfo, spec
from omtile.mapping import expr as mexpr
from omtile.signoff.kit import SignoffError

S = spec.load()
CASES = ROOT / "tests" / "cases" / "mapping" / "cases.toml"


def _case(cid: str) -> dict:
    with open(CASES, "rb") as f:
        return next(c for c in tomllib.load(f)["case"] if c["id"] == cid)


# ------------------------------------------------------------------------------ spec

def test_spec_functions_are_the_mapping_cases():
    """Each reference function is the mapping case of the same id, letter for letter."""
    fns = ref.functions()
    assert [f["id"] for f in fns] == ["parity5", "parity8"]
    for f in fns:
        c = _case(f["id"])
        assert (f["expr"], f["order"]) == (c["expr"], c["order"]), f["id"]


def test_conditions_come_from_the_spec_bench():
    fn = ref.function("parity5")
    sdc = ref.sdc_text(fn)
    b = S["bench"]
    assert f"set_input_transition {b['input_slew_ps'] / 1000:g} [all_inputs]" in sdc
    assert f"set_load {b['load_ff'] / 1000:g} [all_outputs]" in sdc
    assert f"-period {S['reference']['clock_period_ns']}" in sdc


# ------------------------------------------------------------------------------ the Verilog writer

WRITER_CASES = ["parity5", "mux", "doc_example", "mixed_ops", "constant0", "constant1", "pairs_bad_order"]


@pytest.mark.parametrize("cid", WRITER_CASES)
def test_verilog_writer_matches_the_evaluator_on_all_vectors(cid, tmp_path):
    c = _case(cid)
    fn = {"id": f"w_{cid}", "expr": c["expr"], "order": c["order"], "out": "f"}
    (tmp_path / f"{fn['id']}.v").write_text(ref.verilog(fn["id"], fn["expr"], ref.order_of(fn), fn["out"]))
    r = ref.icarus_check(fn, [tmp_path / f"{fn['id']}.v"], tmp_path, "rtl")
    assert r["vectors"] == 1 << len(ref.order_of(fn))
    assert r["ok"] and r["errors"] == 0, r


def test_verilog_writer_keeps_precedence_and_constants():
    tree = mexpr.parse("a | b & ~c ^ 1 ? 0 : !d")
    assert ref.verilog_expr(tree) == "((a | ((b & (~c)) ^ 1'b1)) ? 1'b0 : (~d))"


def test_a_wrong_writer_is_caught_by_the_icarus_check(monkeypatch, tmp_path):
    """A planted writer bug (& written as |) on doc_example: the check names the vectors."""
    c = _case("doc_example")
    fn = {"id": "w_bad", "expr": c["expr"], "order": c["order"], "out": "f"}
    monkeypatch.setitem(ref._BINOP, "and", "|")
    (tmp_path / "w_bad.v").write_text(ref.verilog("w_bad", fn["expr"], ref.order_of(fn), "f"))
    monkeypatch.undo()
    r = ref.icarus_check(fn, [tmp_path / "w_bad.v"], tmp_path, "rtl")
    assert not r["ok"] and r["errors"] > 0 and r["first_misses"]


def test_writer_refuses_a_bad_expression_or_order():
    with pytest.raises(mexpr.MappingError):
        ref.verilog("m", "a ^", ["a"], "f")
    with pytest.raises(mexpr.MappingError):
        ref.verilog("m", "a ^ b", ["a"], "f")          # b not in the order
    with pytest.raises(mexpr.MappingError):
        ref.verilog("m", "a ^ f", ["a", "f"], "f")     # output named as an input


def test_icarus_check_without_its_summary_fails(tmp_path, monkeypatch):
    """A simulation that ends before its summary line is an error, never a pass."""
    c = _case("mux")
    fn = {"id": "w_mux", "expr": c["expr"], "order": c["order"], "out": "f"}
    (tmp_path / "w_mux.v").write_text(ref.verilog("w_mux", fn["expr"], ref.order_of(fn), "f"))
    real = ref.testbench
    monkeypatch.setattr(ref, "testbench", lambda *a: real(*a).replace('$display("OMTILE_DONE', '$display("CUT'))
    with pytest.raises(SignoffError, match="without its summary"):
        ref.icarus_check(fn, [tmp_path / "w_mux.v"], tmp_path, "rtl")


def test_icarus_check_of_a_missing_netlist_fails(tmp_path):
    fn = ref.function("parity5")
    with pytest.raises(SignoffError, match="missing"):
        ref.icarus_check(fn, [tmp_path / "none.v"], tmp_path, "routed")


# ------------------------------------------------------------------------------ readers

def test_garbled_numbers_fail(tmp_path):
    m = tmp_path / "6_report.json"
    good = {k: 1.5 for k in ref.METRICS}
    m.write_text(json.dumps(good))
    assert ref.read_metrics(m, ref.METRICS)["finish__design__core__area"] == 1.5
    for bad in ("N/A", "", None, True, "nan", "inf"):
        m.write_text(json.dumps({**good, "finish__design__core__area": bad}))
        with pytest.raises(SignoffError, match="finish__design__core__area"):
            ref.read_metrics(m, ref.METRICS)
    m.write_text(json.dumps({k: v for k, v in good.items() if k != "finish__timing__setup__ws"}))
    with pytest.raises(SignoffError, match="no finish__timing__setup__ws"):
        ref.read_metrics(m, ref.METRICS)
    m.write_text("{ cut")
    with pytest.raises(SignoffError, match="not JSON"):
        ref.read_metrics(m, ref.METRICS)
    with pytest.raises(SignoffError, match="missing"):
        ref.read_metrics(tmp_path / "none.json", ref.METRICS)


STAT = """=== top ===
        4   58.061 cells
        4   58.061   sg13g2_xnor2_1

   Chip area for module '\\top': 58.060800
"""


def test_synth_stat_reader(tmp_path):
    p = tmp_path / "synth_stat.txt"
    p.write_text(STAT)
    assert ref.read_synth_stat(p, "top") == {"cells": 4, "area_um2": 58.0608}
    p.write_text(STAT.replace("58.060800", "5x.06"))
    with pytest.raises(SignoffError, match="not a number"):
        ref.read_synth_stat(p, "top")
    p.write_text(STAT.replace("Chip area", "Chip"))
    with pytest.raises(SignoffError, match="chip area"):
        ref.read_synth_stat(p, "top")
    p.write_text(STAT.replace(" cells\n", " things\n", 1))
    with pytest.raises(SignoffError, match="cell count"):
        ref.read_synth_stat(p, "top")


REPORT = """Startpoint: e (input port clocked by vclk)
Endpoint: f (output port clocked by vclk)
                                  0.3574   data arrival time
OMTILE_DONE
"""


def test_sta_report_reader():
    assert ref.parse_worst_path(REPORT, "t") == {"delay_ns": 0.3574, "from": "e", "to": "f"}
    with pytest.raises(SignoffError, match="did not reach its end"):
        ref.parse_worst_path(REPORT.replace("OMTILE_DONE", ""), "t")
    with pytest.raises(SignoffError, match="no path"):
        ref.parse_worst_path(REPORT.replace("0.3574", "x.3574"), "t")
    with pytest.raises(SignoffError, match="no path"):
        ref.parse_worst_path("No paths found.\nOMTILE_DONE\n", "t")


def test_lef_and_def_readers_fail_on_cut_input(tmp_path):
    lef = ref.kit_files()["cell_lef"]
    macros = ref.read_lef_macros(lef)
    assert macros["sg13g2_xnor2_1"]["w"] * macros["sg13g2_xnor2_1"]["h"] == pytest.approx(14.5152)
    assert ref.is_filler(macros["sg13g2_fill_1"]) and ref.is_filler(macros["sg13g2_decap_8"])
    assert not ref.is_filler(macros["sg13g2_xnor2_1"])
    bad = tmp_path / "bad.lef"
    bad.write_text("MACRO x\n  CLASS CORE ;\nEND x\n")
    with pytest.raises(SignoffError, match="no CLASS or SIZE"):
        ref.read_lef_macros(bad)
    d = tmp_path / "a.def"
    d.write_text("UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 1000 2000 ) ;\nCOMPONENTS 2 ;\n"
                 "    - u1 sg13g2_xnor2_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n")
    with pytest.raises(SignoffError, match="COMPONENTS 2 but 1 read"):
        ref.read_def(d)
    d.write_text(d.read_text().replace("COMPONENTS 2", "COMPONENTS 1"))
    r = ref.read_def(d)
    assert r["insts"] == [("u1", "sg13g2_xnor2_1")] and r["die_um2"] == pytest.approx(2.0)
    d.write_text(d.read_text().replace("DIEAREA", "DIE"))
    with pytest.raises(SignoffError, match="DIEAREA"):
        ref.read_def(d)
    n = tmp_path / "n.v"
    n.write_text("module t (a, y);\n input a;\n output y;\n nocell_x u1 (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(SignoffError, match="not in the kit LEF"):
        ref.netlist_cells(n, macros)


# ------------------------------------------------------------------------------ cross-check limits

@pytest.mark.parametrize("sign", [1, -1])
def test_cross_check_limit_both_sides(sign):
    x = S["reference"]["xcheck"]
    b = 400.0
    lim = max(x["delay_rel"] * b, x["delay_abs_ps"])
    assert ref.agree(b + sign * 0.999 * lim, b, x["delay_rel"], x["delay_abs_ps"])[0]
    assert not ref.agree(b + sign * 1.001 * lim, b, x["delay_rel"], x["delay_abs_ps"])[0]
    # the abs floor where rel x |b| is below it
    assert not ref.agree(10.0 + sign * 1.001 * x["delay_abs_ps"], 10.0, x["delay_rel"], x["delay_abs_ps"])[0]
    a = 100.0
    alim = max(x["area_rel"] * a, x["area_abs_um2"])
    assert ref.agree(a + sign * 0.999 * alim, a, x["area_rel"], x["area_abs_um2"])[0]
    assert not ref.agree(a + sign * 1.001 * alim, a, x["area_rel"], x["area_abs_um2"])[0]


def test_limits_catch_a_factor_of_two():
    x = S["reference"]["xcheck"]
    for b in (50.0, 400.0, 3000.0):
        assert not ref.agree(2 * b, b, x["delay_rel"], x["delay_abs_ps"])[0]
        assert not ref.agree(b / 2, b, x["delay_rel"], x["delay_abs_ps"])[0]
        assert not ref.agree(2 * b, b, x["area_rel"], x["area_abs_um2"])[0]


# ------------------------------------------------------------------------------ one ORFS run

@pytest.fixture(scope="session")
def ref_build() -> Path:
    """build/test-reference: `python -m omtile.reference` on every function of the spec."""
    b = ROOT / "build" / "test-reference"
    if b.exists():
        shutil.rmtree(b)
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PDK=KIT)
    p = subprocess.run([sys.executable, "-m", "omtile.reference", "--build", str(b)], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=S["timeouts"]["flow_s"])
    b.mkdir(parents=True, exist_ok=True)
    (b / "reference.out").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr + f"\nexit {p.returncode}\n")
    print(p.stdout, p.stderr)
    return b


def test_reference_builds_pass(ref_build):
    d = runinfo.read_result("reference", ref_build)
    assert d["verdict"] == "pass", json.dumps(d, indent=1)[:3000]
    for f in ref.functions():
        r = d["functions"][f["id"]]
        n = len(ref.order_of(f))
        assert r["verdict"] == "pass" and not r["failed"]
        assert [i["vectors"] for i in r["icarus"]] == [1 << n] * 3
        assert r["synth"]["cells"] > 0 and r["routed"]["area_um2"] > 0
        assert set(r["delay"]) == set(S["reference"]["sta_corners"])
        assert all(v["delay_ps"] > 0 for v in r["delay"].values())
        # the slow corner is slower at every function (kit Liberty, same netlist)
        assert r["delay"]["slow"]["delay_ps"] > r["delay"]["typ"]["delay_ps"]
        assert r["conditions"]["input_slew_ps"] == S["bench"]["input_slew_ps"]
        assert r["conditions"]["load_ff"] == S["bench"]["load_ff"]
        for k in ("command", "date", "commit"):
            assert r["run"][k] and r["orfs"]["run"][k]
    # the config names the kit's files, not the platform's copies, and the spec's seed
    cfg = (ref_build / "reference" / "parity5" / "config.mk").read_text()
    assert str(ref.kit_files()["lib_typ"]) in cfg and f"OR_SEED = {S['reference']['or_seed']}" in cfg
    text = "\n".join(ref.section(ref_build))
    assert "| parity5 |" in text and "| parity8 |" in text


def _copy(ref_build: Path, fid: str, dst: Path) -> Path:
    """The files measure() reads, copied from the test build's run of one function."""
    src = ref_build / "reference" / fid
    files = [src / f"{fid}.v", src / "orfs.json"]
    for d in ref.orfs_paths(ref.function(fid), src).values():
        files += [p for p in d.glob("*") if p.is_file() and p.suffix in (".v", ".def", ".spef", ".odb", ".json", ".txt")]
    for p in files:
        out = dst / p.relative_to(src)
        out.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(p, out)
    return dst


def _metrics(folder: Path, fid: str) -> Path:
    return ref.orfs_paths(ref.function(fid), folder)["logs"] / "6_report.json"


def test_measure_of_a_copy_passes(ref_build, tmp_path):
    f = _copy(ref_build, "parity5", tmp_path / "p5")
    r = ref.measure(ref.function("parity5"), f)
    assert r["verdict"] == "pass", r["failed"]


@pytest.mark.parametrize("gone", ["synth_stat.txt", "6_report.json", "6_final.def", "6_final.spef", "6_final.v",
                                  "1_2_yosys.v"])
def test_a_missing_report_fails(ref_build, tmp_path, gone):
    f = _copy(ref_build, "parity5", tmp_path / "p5")
    (next(f.rglob(gone))).unlink()
    with pytest.raises(SignoffError, match=re.escape(gone)):
        ref.measure(ref.function("parity5"), f)


def test_a_garbled_metric_fails(ref_build, tmp_path):
    f = _copy(ref_build, "parity5", tmp_path / "p5")
    m = _metrics(f, "parity5")
    d = json.loads(m.read_text())
    d["finish__design__instance__area__stdcell"] = "ERR"
    m.write_text(json.dumps(d))
    with pytest.raises(SignoffError, match="finish__design__instance__area__stdcell"):
        ref.measure(ref.function("parity5"), f)


AREA_FIGURES = [("routed cell area um2", "finish__design__instance__area__stdcell"),
                ("core area um2", "finish__design__core__area"),
                ("die area um2", "finish__design__die__area"),
                ("routed cells", "finish__design__instance__count__stdcell"),
                ("synthesised cell area um2", None), ("synthesised cells", None)]


def _set_figure(f: Path, fid: str, key: str | None, what: str, value: float) -> None:
    """Write one figure into the copy: a metric of 6_report.json, or a line of synth_stat.txt."""
    if key:
        m = _metrics(f, fid)
        d = json.loads(m.read_text())
        d[key] = value
        m.write_text(json.dumps(d))
        return
    st = ref.orfs_paths(ref.function(fid), f)["reports"] / "synth_stat.txt"
    text = st.read_text()
    if what == "synthesised cells":
        new = re.sub(r"^(\s*)(\d+)(\s+\S+\s+cells\s*)$", lambda m: f"{m.group(1)}{int(value)}{m.group(3)}",
                     text, count=1, flags=re.M)
    else:
        new = re.sub(r"(Chip area for (?:top )?module '\\?\w+':\s*)\S+", lambda m: f"{m.group(1)}{value!r}", text)
    assert new != text
    st.write_text(new)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("what,key", AREA_FIGURES)
def test_an_area_figure_just_past_its_limit_fails_alone(ref_build, tmp_path, sign, what, key):
    """One figure (the flow's metric or Yosys's statistic) moved just past its cross-check
    limit: that check alone fails; just inside, all pass. Counts are held exactly: one cell more
    or less fails."""
    f = _copy(ref_build, "parity8", tmp_path / "p8")
    x = S["reference"]["xcheck"]
    base = ref.measure(ref.function("parity8"), f)
    assert base["verdict"] == "pass"
    ind = next(c for c in base["checks"] if c["what"] == what)["independent"]
    if what.endswith("cells"):
        _set_figure(f, "parity8", key, what, ind + sign)
    else:
        lim = max(x["area_rel"] * ind, x["area_abs_um2"])
        _set_figure(f, "parity8", key, what, ind + sign * 1.01 * lim)
    r = ref.measure(ref.function("parity8"), f)
    assert r["verdict"] == "fail" and r["failed"] == [what]
    if not what.endswith("cells"):
        _set_figure(f, "parity8", key, what, ind + sign * 0.99 * lim)
        assert ref.measure(ref.function("parity8"), f)["verdict"] == "pass"


@pytest.mark.parametrize("sign", [1, -1])
def test_typ_delay_just_past_its_limit_fails_alone(ref_build, tmp_path, sign):
    """The flow's worst slack moved so that the typ delay lies just past its limit of the sta
    re-run: that check alone fails (slow still passes)."""
    f = _copy(ref_build, "parity5", tmp_path / "p5")
    x, P = S["reference"]["xcheck"], S["reference"]["clock_period_ns"]
    base = ref.measure(ref.function("parity5"), f)
    ind = base["delay"]["typ"]["independent_ps"]
    lim = max(x["delay_rel"] * ind, x["delay_abs_ps"])
    m = _metrics(f, "parity5")
    d = json.loads(m.read_text())
    d["finish__timing__setup__ws"] = P - (ind + sign * 1.01 * lim) / 1000.0
    m.write_text(json.dumps(d))
    r = ref.measure(ref.function("parity5"), f)
    assert r["verdict"] == "fail" and r["failed"] == ["delay typ ps"]
    d["finish__timing__setup__ws"] = P - (ind + sign * 0.99 * lim) / 1000.0
    m.write_text(json.dumps(d))
    assert ref.measure(ref.function("parity5"), f)["verdict"] == "pass"


def test_slow_delay_of_another_library_fails(ref_build, tmp_path, monkeypatch):
    """The slow figure's route (openroad on the database) given the typ Liberty by a planted
    mistake: the slow check fails, typ passes."""
    f = _copy(ref_build, "parity5", tmp_path / "p5")
    real = ref.odb_tcl
    typ = ref.kit_files()["lib_typ"]
    monkeypatch.setattr(ref, "odb_tcl", lambda fn, odb, spef, lib: real(fn, odb, spef, typ))
    r = ref.measure(ref.function("parity5"), f)
    assert r["verdict"] == "fail" and r["failed"] == ["delay slow ps"]


def test_a_planted_wrong_function_is_caught(tmp_path):
    """The reference's planted fault of tests/faults/flow.toml (kind reference: a deliberate test
    bug that makes the Verilog writer write XOR as OR) applied with `patch -p1 -F0` to a copy of
    the tree; the reference build of parity5 run there fails its function check on the written
    netlist, naming it and the failing vectors, and so on the synthesised and routed ones."""
    import os
    import shutil
    import sys
    import tomllib
    (entry,) = [f for f in tomllib.loads((ROOT / "tests" / "faults" / "flow.toml").read_text())["fault"]
                if f.get("kind") == "reference"]
    patch = ROOT / "tests" / "faults" / entry["patch"]
    assert "DELIBERATE TEST BUG" in patch.read_text().splitlines()[0]
    tree = tmp_path / "tree"
    for d in ("src", "spec", "cells", "tests"):
        shutil.copytree(ROOT / d, tree / d, ignore=shutil.ignore_patterns("__pycache__"))
    p = subprocess.run(["patch", "-p1", "-F0", "--batch", "-i", str(patch)], cwd=tree, capture_output=True,
                       text=True, timeout=S["timeouts"]["tool_s"])
    assert p.returncode == 0, p.stdout + p.stderr
    env = dict(os.environ, PYTHONPATH=str(tree / "src"), TMPDIR="/tmp")
    r = subprocess.run([sys.executable, "-m", "omtile.reference", "--func", "parity5", "--build", str(tmp_path / "b")],
                       cwd=tree, env=env, capture_output=True, text=True, timeout=S["reference"]["timeout_s"])
    assert r.returncode == 1, r.stdout[-2000:] + r.stderr[-2000:]
    d = json.loads((tmp_path / "b" / "results" / "reference.json").read_text())["functions"]["parity5"]
    assert d["verdict"] == "fail" and entry["expect"] in d["failed"]
    rtl = next(i for i in d["icarus"] if i["netlist"] == "rtl")
    assert rtl["errors"] > 0 and rtl["first_misses"]
    assert "function of the routed netlist" in d["failed"]


def test_route_drc_violations_past_the_limit_fail(ref_build, tmp_path):
    """The detailed router's violation count one past spec limits.drc_errors: that item fails
    alone; its metrics file removed: an error."""
    f = _copy(ref_build, "parity5", tmp_path / "p5")
    m = ref.orfs_paths(ref.function("parity5"), f)["logs"] / "5_2_route.json"
    d = json.loads(m.read_text())
    assert d[ref.ROUTE_DRC] == S["limits"]["drc_errors"]
    d[ref.ROUTE_DRC] = S["limits"]["drc_errors"] + 1
    m.write_text(json.dumps(d))
    r = ref.measure(ref.function("parity5"), f)
    assert r["verdict"] == "fail" and r["failed"] == ["route DRC violations"]
    m.unlink()
    with pytest.raises(SignoffError, match="5_2_route.json"):
        ref.measure(ref.function("parity5"), f)


def test_a_failed_orfs_run_is_an_error(tmp_path):
    """A Verilog that Yosys cannot read: the ORFS run exits non-zero; the function's result is an
    error, with no figure."""
    fn = ref.function("parity5")
    folder = tmp_path / "p5"
    ref.prepare(fn, folder)
    (folder / "parity5.v").write_text("module parity5 (a; endmodule\n")
    with pytest.raises(SignoffError, match="ORFS run of parity5 exited"):
        ref.run_orfs(fn, folder)


def test_a_missing_flow_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    r = ref.build_function("parity5", tmp_path)
    assert r["verdict"] == "error" and "FLOW_HOME" in r["error"]
    assert "synth" not in r and "delay" not in r


def test_section_names_an_error_and_a_missing_run(tmp_path):
    assert "Not run" in "\n".join(ref.section(tmp_path))
    runinfo.write_result("reference", {"functions": {"parity5": {"verdict": "error", "error": "SignoffError: x",
                                                                  "run": runinfo.stamp("t")}},
                                       "verdict": "error"}, tmp_path)
    assert "error: SignoffError: x" in "\n".join(ref.section(tmp_path))
