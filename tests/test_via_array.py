"""The via-programmed array (arrays.via_array, `make array`): drawn from the mapping's via map out
of the leaves; the kit's DRC (--no_density) finds nothing and the kit's LVS matches a netlist
written from the mapping (never from the via map or the layout). A deleted via in the via map
(tests/faults/flow.toml, kind = "array") is caught by LVS with the nets named; a missing or
garbled via map, a map with a point the drawing has no via site for, and a row with more global
pairs than its free tracks cannot run."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import KIT, ROOT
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
def p5(tmp_path_factory) -> dict:
    """parity5 drawn, signed off and re-simulated (--sim) once for the tests below."""
    out = tmp_path_factory.mktemp("p5") / "out"
    p = run(ROOT, case_args("parity5", out) + ["--sim"], out)
    r = json.loads((out / "parity5_array.json").read_text()) if (out / "parity5_array.json").is_file() else {}
    return {"proc": p, "res": r}


def _check_signoff(cid: str, p: subprocess.CompletedProcess, r: dict):
    assert p.returncode == 0, p.stdout + p.stderr
    assert r["verdict"] == "pass" and not r["causes"]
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


def test_parity5_array_drc_and_lvs(p5):
    _check_signoff("parity5", p5["proc"], p5["res"])


def test_parity8_array_drc_and_lvs(tmp_path):
    p = run(ROOT, case_args("parity8", tmp_path / "out"), tmp_path / "out")
    _check_signoff("parity8", p, json.loads((tmp_path / "out" / "parity8_array.json").read_text()))


def test_parity5_resimulation_agrees_with_icarus(p5):
    sm = p5["res"]["sim"]
    a = spec.load()["array_sim"]
    assert sm["verdict"] == "pass" and not sm["problems"]
    assert sorted(sm["corners"]) == sorted(a["corners"])
    assert len(sm["vectors"]) == a["vectors"] == len(set(sm["vectors"]))
    for rows in sm["corners"].values():
        assert len(rows) == 2 * a["vectors"] and all(x["agree"] for x in rows)
        assert {x["phase"] for x in rows} == {"PRE", "EVAL"}
    assert sm["extraction"]["devices"] > 0
    assert all(v and v > 0 for v in sm["extraction"]["output_net_cap_ff"].values())


@pytest.mark.xfail(strict=True, reason="listed miss (docs/unmet.toml row R4-parity8-via; docs/array.md): parity8's evaluation does not reach 0.9 VDD "
                   "within spec [array_sim] phase_ns at typ or slow; the logic agrees")
def test_parity8_resimulation_agrees_with_icarus(tmp_path):
    out = tmp_path / "out"
    p = run(ROOT, case_args("parity8", out) + ["--sim"], out)
    r = json.loads((out / "parity8_array.json").read_text())
    assert r["drc"]["verdict"] == "pass" and r["lvs"]["verdict"] == "pass"
    # the logic is right: in every sampled phase the rail that must stay low is low and the
    # other one is the higher of the two
    for rows in r["sim"]["corners"].values():
        for x in rows:
            lo = [o for o, v in x["icarus"].items() if v == "0"]
            assert all(x["ngspice"][o] == "0" for o in lo), x
    assert p.returncode == 0 and r["sim"]["verdict"] == "pass", r["sim"]["problems"][:2]


def test_resimulation_judge_limits_and_one_failing_vector():
    from omtile.arrays import array_sim
    from omtile.signoff.kit import SignoffError
    vdd = 1.2
    sw = spec.load()["swing"]
    hi, lo = sw["high_min"] * vdd, sw["low_max"] * vdd
    outs = ["f", "f_bar"]
    order = ["a"]
    ref = {("PRE", 0): {"f": "0", "f_bar": "0"}, ("EVAL", 0): {"f": "0", "f_bar": "1"},
           ("PRE", 1): {"f": "0", "f_bar": "0"}, ("EVAL", 1): {"f": "1", "f_bar": "0"}}

    def m(ev1_high, pre_low):
        return {"pre0_0": pre_low, "pre0_1": 0.0, "ev0_0": 0.0, "ev0_1": vdd,
                "pre1_0": 0.0, "pre1_1": 0.0, "ev1_0": ev1_high, "ev1_1": 0.0}
    eps = 1e-4
    assert array_sim.judge(m(hi + eps, lo - eps), [0, 1], outs, ref, order, vdd, "typ")[1] == []
    rows, probs = array_sim.judge(m(hi - eps, lo - eps), [0, 1], outs, ref, order, vdd, "typ")
    assert len(probs) == 1 and probs[0].startswith("typ: vector 1 (a=1) EVAL: ngspice f=x")
    assert [x["agree"] for x in rows] == [True, True, True, False]
    rows, probs = array_sim.judge(m(hi + eps, lo + eps), [0, 1], outs, ref, order, vdd, "typ")
    assert len(probs) == 1 and probs[0].startswith("typ: vector 0 (a=0) PRE: ngspice f=x")
    bad = m(hi + eps, 0.0)
    del bad["ev1_0"]
    with pytest.raises(SignoffError, match="no sample"):
        array_sim.judge(bad, [0, 1], outs, ref, order, vdd, "typ")


def test_resimulation_vectors_are_drawn_with_the_seed():
    from omtile.arrays import array_sim
    assert array_sim.vectors(2, 4, 1) == [0, 1, 2, 3]
    assert array_sim.vectors(2, 9, 1) == [0, 1, 2, 3]
    v = array_sim.vectors(5, 4, 1)
    assert v == array_sim.vectors(5, 4, 1) and len(set(v)) == 4 and v != array_sim.vectors(5, 4, 2)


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
