"""The mapping flow (R3): expression/PLA and order -> ROBDD (against dd) -> MSBT placement (checked
over the placed graph) -> via map, bit-stream and Verilog (each run in Icarus on all 2^n vectors
through the PLB protocol). Cases: tests/cases/mapping/cases.toml."""
from __future__ import annotations

import json
import os
import random
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import KIT, ROOT
from omtile import spec
from omtile.mapping import (Arch, MappingError, arraycheck, bdd as bddmod, expr as exprmod, map_expr, map_functions,
                            oracle, place, readers, texts, write)
from omtile.mapping.expr import Function

CASES_DIR = ROOT / "tests" / "cases" / "mapping"
MAXI = spec.load()["array"]["max_inputs"]          # the array's input limit (spec [array])
CASES = tomllib.loads((CASES_DIR / "cases.toml").read_text())["case"]
GOLDEN = CASES_DIR / "golden"


def case_functions(c: dict) -> tuple[list[Function], list[str]]:
    arch = Arch()
    order = c["order"].split(",") if "order" in c else None
    if "expr" in c:
        return exprmod.from_expr(c["expr"], order, arch.max_inputs, c["id"])
    if "pla" in c:
        return exprmod.read_pla(CASES_DIR / c["pla"], order, arch.max_inputs)
    n, fs = c["random"]["inputs"], []
    for s in c["random"]["seeds"]:
        rng = random.Random(s)
        ms = {format(k, f"0{n}b") for k in range(1 << n) if rng.getrandbits(1)}
        fs.append(Function(f"y{s}", lambda v, ms=ms: int("".join(str(v[x]) for x in order) in ms),
                           f"random seed {s}", cubes=sorted(ms), cubes_inputs=order))
    return fs, order


@pytest.fixture(scope="module")
def mapped(tmp_path_factory) -> dict:
    """Every case mapped and written (the array function checks run inside write)."""
    out = {}
    base = tmp_path_factory.mktemp("mapped")
    for c in CASES:
        funcs, order = case_functions(c)
        m = map_functions(funcs, order, c["id"])
        out[c["id"]] = (m, write(m, base / c["id"]), base / c["id"])
    return out


@pytest.mark.parametrize("c", CASES, ids=[c["id"] for c in CASES])
def test_case_against_dd_and_expectations(c, mapped):
    m, s, folder = mapped[c["id"]]
    assert s["nodes"] == s["dd"]["dd_nodes"] and s["nodes_plain"] == s["dd"]["dd_nodes_plain"]
    for k in ("nodes", "nodes_plain", "plbs", "buffers"):
        if k in c:
            assert s[k] == c[k], (k, s[k], c[k])
    assert s["checks"] and all(v == "pass" for v in s["checks"].values())
    assert sorted(p.name for p in folder.iterdir()) == sorted(s["files"])
    j = json.loads((folder / f"{c['id']}.json").read_text())
    for k in ("inputs", "outputs", "nodes_plain", "nodes", "columns", "rows", "plbs", "buffers", "config_points"):
        assert k in j, k
    assert j["config_points"]["per_plb"] == Arch().bits_per_plb
    assert j["config_points"]["total"] == j["rows"] * j["columns"] * j["config_points"]["per_plb"]
    assert j["run"]["command"] and j["run"]["date"]


def test_a_shared_child_is_reached_through_a_buffer(mapped):
    """The document's example: X1's 1-child is X2's 1-child (the X3 node); it is placed once and
    reached through one buffer (3 nodes, 4 PLBs), not placed twice (5 PLBs)."""
    m, s, _ = mapped["doc_example"]
    assert (s["nodes"], s["plbs"], s["buffers"], m.placement.shared) == (3, 4, 1, 1)
    funcs, order = m.funcs, m.order
    un = place.place(m.bdd, m.arch, share=False)
    assert (un.plbs, un.buffers) == (5, 1) and place.check(m.bdd, un, m.arch) == []


def test_parity_is_n_plbs(mapped):
    for n in (5, 8):
        m, s, _ = mapped[f"parity{n}"]
        assert (s["plbs"], s["buffers"], s["columns"], s["rows"]) == (n, 0, 1, n)


def test_function_on_every_vector_independently(mapped):
    """Beside the oracle: each output's ROBDD walked on every vector equals the expression."""
    for cid, (m, _s, _f) in mapped.items():
        for f in m.funcs:
            for k in range(1 << len(m.order)):
                v = exprmod.vector(k, m.order)
                assert m.bdd.value(m.bdd.roots[f.name], v) == f.evaluate(v), (cid, f.name, k)


def test_order_changes_the_size_as_the_document_says(mapped):
    assert mapped["pairs_bad_order"][1]["nodes"] == 14 and mapped["pairs_good_order"][1]["nodes"] == 6


def test_graph_is_networkx_with_complement_edges(mapped):
    import networkx as nx
    m = mapped["parity5"][0]
    assert isinstance(m.bdd.graph, nx.MultiDiGraph)
    for n in m.bdd.internal():
        lo, hi = m.bdd.lo(n), m.bdd.hi(n)
        assert not hi[1]                       # the hi edge is never complemented
        assert lo[0] == hi[0] or m.bdd.is_terminal(lo[0]) and m.bdd.is_terminal(hi[0])


# ------------------------------------------------------------------------------ the oracle fails

def test_oracle_catches_a_wrong_merge_and_names_both_nodes(monkeypatch):
    """The unique table keyed without the 0-edge's complement bit merges two different nodes; the
    mapping check names the node and the two paths (the patch of tests/faults/mapping runs the
    same damage through the command line)."""
    def bad(self, level, lo, hi):
        return (level, lo[0], hi)          # the 0-edge's complement bit left out of the key
    monkeypatch.setattr(bddmod.Builder, "key", bad)
    with pytest.raises(MappingError, match=r"mapping check: ROBDD: nodes merged wrongly into n4\(b\): dd's node at path a=0 and its node at path a=1 are two different nodes of b"):
        map_expr("a ? (b ? c : ~d) : (b ? c : d)", ["a", "b", "c", "d"], "g")


def test_oracle_flags_a_count_that_differs():
    funcs, order = exprmod.from_expr("a & b | c", ["a", "b", "c"], MAXI, "g")
    tables = {f.name: f.table(order) for f in funcs}
    g = bddmod.build(tables, order)
    plain = bddmod.build(tables, order, complement=False)
    assert oracle.check(g, plain, funcs, order)[0] == []
    # an extra, unreachable-from-nothing node hung under a root: the count differs from dd's
    g2 = bddmod.build(tables, ["a", "c", "b"])   # the same function under another order
    probs = oracle.check(g2, plain, funcs, order)[0]
    assert probs and any("tests" in p or "nodes" in p for p in probs)


# ------------------------------------------------------------------------------ placement check

def test_placement_check_catches_a_lost_edge_and_a_moved_node(mapped):
    m = mapped["doc_example"][0]
    assert place.check(m.bdd, m.placement, m.arch) == []
    import copy
    pl = copy.deepcopy(m.placement)
    buf = next(rc for rc, p in pl.grid.items() if p.kind == "buffer")
    cut = {n for n in pl.grid[buf].points if m.arch.by_name[n].source in ("below", "right")}
    assert len(cut) == 1
    pl.grid[buf].points -= cut                                                  # the buffered path cut
    probs = place.check(m.bdd, pl, m.arch)
    assert any("0 sources" in p for p in probs), probs
    pl = copy.deepcopy(m.placement)
    node_rc = max(rc for rc, p in pl.grid.items() if p.kind == "node" and rc[1] == 0)
    pl.grid[(node_rc[0] + 1, node_rc[1])] = pl.grid.pop(node_rc)               # a 0-child moved one row down
    probs = place.check(m.bdd, pl, m.arch)
    assert any("MSBT" in p or "not kept" in p or "sources" in p for p in probs), probs


def test_placement_fits_the_array_limits_just(monkeypatch):
    """The array's size limits from the spec: the parity-8 column fits 8 rows, not 7; the S-box
    fits its columns, not one fewer."""
    a = spec.load()["array"]
    funcs, order = exprmod.from_expr("x0^x1^x2^x3^x4^x5^x6^x7", [f"x{k}" for k in range(8)], MAXI, "p")
    monkeypatch.setitem(a, "max_rows", 8)
    assert map_functions(funcs, order, "p").placement.rows == 8
    monkeypatch.setitem(a, "max_rows", 7)
    with pytest.raises(MappingError, match="needs 8 rows x 1 columns; the array has at most 7 x"):
        map_functions(funcs, order, "p")
    monkeypatch.setitem(a, "max_rows", 100)
    cols = map_expr("(X1 | X2) & ~X3", ["X1", "X2", "X3"], "d").placement.cols
    monkeypatch.setitem(a, "max_cols", cols)
    map_expr("(X1 | X2) & ~X3", ["X1", "X2", "X3"], "d")
    monkeypatch.setitem(a, "max_cols", cols - 1)
    with pytest.raises(MappingError, match=f"columns; the array has at most 100 x {cols - 1}"):
        map_expr("(X1 | X2) & ~X3", ["X1", "X2", "X3"], "d")


def test_points_per_plb_from_the_spec(monkeypatch):
    a = Arch()
    base = [p for p in spec.load()["array"]["points"]]
    n_in = sum(1 for p in base if p["source"] == "input")
    assert a.bits_per_plb == len(base) - n_in + n_in * a.max_inputs
    assert a.bits_per_plb < spec.load()["array"]["doc_bits_per_plb"]
    monkeypatch.setitem(spec.load()["array"], "max_inputs", 4)
    assert Arch().bits_per_plb == a.bits_per_plb - 4 * n_in


# ------------------------------------------------------------------------------ array function check

def _folder(mapped, cid):
    return mapped[cid][0], mapped[cid][2]


def test_readers_give_the_written_points(mapped):
    m, folder = _folder(mapped, "adder2")
    hv, pv = readers.read_vias(folder / "adder2.vias", m.arch)
    hb, pb = readers.read_bits(folder / "adder2.bits", m.arch)
    want = {rc: p.points for rc, p in m.placement.grid.items()}
    assert pv == want and pb == want and hv["inputs"] == hb["inputs"] == m.order


def _check(kind: str, path: Path, m, tmp_path) -> list[str]:
    if kind == "v":
        return arraycheck.run(path, m.name, m.funcs, m.order, None, tmp_path)
    h, pts = (readers.read_vias if kind == "vias" else readers.read_bits)(path, m.arch)
    tmp_path.mkdir(parents=True, exist_ok=True)
    nl = tmp_path / "rb.v"
    nl.write_text(readers.points_netlist(h, pts, m.arch, "rb"))
    return arraycheck.run(nl, "rb", m.funcs, m.order, h["inputs"], tmp_path)


@pytest.mark.parametrize("kind", ["vias", "bits", "v"])
def test_array_check_passes_then_fails_on_one_damaged_point(kind, mapped, tmp_path):
    """One via removed, one bit flipped, one netlist pin moved: each fails naming a vector."""
    m, folder = _folder(mapped, "doc_example")
    src = folder / f"doc_example.{kind}"
    assert _check(kind, src, m, tmp_path / "ok") == []
    lines = src.read_text().splitlines()
    if kind == "vias":
        k = next(i for i, ln in enumerate(lines) if ln.endswith(" B_r"))
        del lines[k]
    elif kind == "bits":
        k = next(i for i, ln in enumerate(lines) if set(ln) == {"0", "1"})     # PLB (0, 0): a used PLB
        lines[k] = lines[k][:3] + ("1" if lines[k][3] == "0" else "0") + lines[k][4:]
    else:
        k = next(i for i, ln in enumerate(lines) if ".S(g_in2_t), .Sbar(g_in2_f)" in ln)
        lines[k] = lines[k].replace(".S(g_in2_t), .Sbar(g_in2_f)", ".S(g_in2_f), .Sbar(g_in2_t)")
    bad = tmp_path / src.name
    bad.write_text("\n".join(lines) + "\n")
    probs = _check(kind, bad, m, tmp_path / "bad")
    assert probs and probs[0].startswith("vector "), probs


def test_array_check_cannot_run_without_icarus(mapped, tmp_path, monkeypatch):
    m, folder = _folder(mapped, "mux")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(arraycheck.ArrayCheckError, match="Icarus Verilog not usable"):
        arraycheck.run(folder / "mux.v", "mux", m.funcs, m.order, None, tmp_path)


@pytest.mark.parametrize("damage", ["garbled", "short", "header", "outside", "missing"])
def test_readers_refuse_a_garbled_file(damage, mapped, tmp_path):
    m, folder = _folder(mapped, "mux")
    for kind, reader in (("vias", readers.read_vias), ("bits", readers.read_bits)):
        lines = (folder / f"mux.{kind}").read_text().splitlines()
        if damage == "garbled":
            lines[-1] = lines[-1][:-1] + "?"
        elif damage == "short":
            lines = lines[:-1] if kind == "bits" else lines[:3]
        elif damage == "header":
            lines[0] = "omtile-something 1"
        elif damage == "missing":
            with pytest.raises(readers.ReadError, match="cannot read"):
                reader(tmp_path / f"none.{kind}", m.arch)
            continue
        else:
            lines = [ln.replace("cols ", "cols 0") if ln.startswith("cols ") else ln for ln in lines]
            lines = [("rows 0" if ln.startswith("rows ") else ln) for ln in lines]
        f = tmp_path / f"mux.{kind}"
        f.write_text("\n".join(lines) + "\n")
        with pytest.raises(readers.ReadError):
            reader(f, m.arch)


def test_array_check_output_must_be_complete(tmp_path, mapped, monkeypatch):
    """A simulator output cut short is an error, never a pass."""
    m, folder = _folder(mapped, "mux")
    from omtile.signoff import logic
    real = logic.run_tool

    def cut(cmd, what, cwd):
        p = real(cmd, what, cwd)
        if cmd[0] == "vvp":
            p = subprocess.CompletedProcess(p.args, 0, "\n".join(p.stdout.splitlines()[:-2]), p.stderr)
        return p
    monkeypatch.setattr(logic, "run_tool", cut)
    with pytest.raises(arraycheck.ArrayCheckError, match="phases|DONE"):
        arraycheck.run(folder / "mux.v", "mux", m.funcs, m.order, None, tmp_path)


def test_emitted_files_equal_the_committed_parity5(mapped, tmp_path):
    """The committed parity-5 via map, bit-stream and netlist (the inputs of the planted
    patches of tests/faults/mapping) are what the flow emits today."""
    funcs, order = exprmod.from_expr("a ^ b ^ c ^ d ^ e", list("abcde"), MAXI, "parity5")
    m = map_functions(funcs, order, "parity5")
    for fn, t in texts(m).items():
        assert (GOLDEN / fn).read_text() == t, fn


# ------------------------------------------------------------------------------ the driver cells

def _two_outputs():
    """Two outputs the drawn array can hold (two columns, no B_r point)."""
    a = Arch()
    funcs = []
    for i, t in enumerate(["a ^ b", "~a ^ b"]):
        funcs += exprmod.from_expr(t, ["a", "b"], a.max_inputs, f"y{i}")[0]
    return map_functions(funcs, ["a", "b"], "two", a)


def _module_ports(text: str, module: str) -> list[str]:
    m = re.search(rf"^module {module} \(([^)]*)\);", text, re.M)
    assert m, module
    return [p.strip() for p in m.group(1).split(",")]


@pytest.mark.parametrize("case", ["parity5", "two_outputs"])
def test_netlist_ports_are_the_drawn_arrays(case, tmp_path):
    """The emitted netlist and the readers' netlist have the drawn array's top-level ports (the
    .SUBCKT line of its reference netlist, arrays.via_array) without its supplies, in its order:
    the inputs, EV, each output then its complement (with two outputs: y0 y0_bar y1 y1_bar)."""
    from omtile.arrays import via_array as va
    if case == "parity5":
        funcs, order = exprmod.from_expr("a ^ b ^ c ^ d ^ e", list("abcde"), MAXI, "parity5")
        m = map_functions(funcs, order, "parity5")
    else:
        m = _two_outputs()
    h, pts = va._mapping_points(m)
    cdl = {n: ROOT / "cells" / n / f"{n}.cdl" for n in spec.cells()}
    ref = va.reference(h, pts, m.arch, cdl, tmp_path / "ref.cdl", "top").read_text()
    sub = next(ln.split()[2:] for ln in ref.splitlines() if ln.startswith(".SUBCKT top "))
    sup = {p for ps in va.top_ports(h, va.plan(h["rows"], h["cols"], pts, m.arch), m.arch)["supplies"].values()
           for p in ps}
    want = [p for p in sub if p not in sup]
    assert spec.load()["array_layout"]["phase_pin"] in want and len(want) == len(sub) - 2
    assert _module_ports(texts(m)[f"{m.name}.v"], m.name) == want
    assert _module_ports(readers.points_netlist(h, pts, m.arch, "rb"), "rb") == want
    if case == "two_outputs":
        assert want[-4:] == ["y0", "y0_bar", "y1", "y1_bar"]


def _instances(text: str) -> dict[str, str]:
    """Instance name -> cell of every driver instance (drv_...) of a netlist."""
    return {i: c for c, i in re.findall(r"^\s*(\w+) (drv_\w+) \(", text, re.M)}


def test_netlists_instantiate_the_driver_cells_of_the_spec(mapped):
    """Every driver instance of the emitted netlist and of the readers' netlist is the cell that
    spec [drivers] names for its pair's kind (spec [array] drivers), its pins those of the spec."""
    m, folder = _folder(mapped, "doc_example")
    s = spec.load()
    d, kinds = s["drivers"], s["array"]["drivers"]
    want = {"drv_cs": d[kinds["const_select"]], "drv_cd": d[kinds["const_data"]]}
    v = (folder / "doc_example.v").read_text()
    h, pts = readers.read_vias(folder / "doc_example.vias", m.arch)
    rb = readers.points_netlist(h, pts, m.arch, "rb")
    for text in (v, rb):
        got = _instances(text)
        assert got and all(c == want.get(i, d[kinds["input"]]) for i, c in got.items()), got
        pins = f"(.{d['input']}(" , f".{d['phase']}({s['array_layout']['phase_pin']}), .{d['outputs'][0]}(", f", .{d['outputs'][1]}("
        for ln in text.splitlines():
            if " drv_" in ln:
                assert all(p in ln for p in pins), ln
    assert "drv_cd" in _instances(v) and "drv_cs" in _instances(rb)


def test_driver_cell_names_and_phase_pin_come_from_the_spec(monkeypatch, tmp_path):
    """Renamed in the spec, the netlists follow: the phase pin renamed, the check still passes (the
    bench drives the same pin); the data driver renamed to a cell that has no model, the netlist
    names it and the array check cannot run: an error naming the cell, never a pass."""
    funcs, order = exprmod.from_expr("a ^ b ^ c ^ d ^ e", list("abcde"), MAXI, "parity5")
    monkeypatch.setitem(spec.load()["array_layout"], "phase_pin", "PH")
    m = map_functions(funcs, order, "parity5")
    v = texts(m)["parity5.v"]
    assert _module_ports(v, "parity5")[5] == "PH" and ".EV(PH)" in v and "EV" not in _module_ports(v, "parity5")
    (tmp_path / "parity5.v").write_text(v)
    assert arraycheck.run(tmp_path / "parity5.v", "parity5", m.funcs, m.order, None, tmp_path / "ok") == []
    monkeypatch.setitem(spec.load()["drivers"], "data", "omtile_nodriver")
    m = map_functions(funcs, order, "parity5")
    v = texts(m)["parity5.v"]
    assert "omtile_nodriver drv_cd (" in v and "omtile_drvd" not in v
    (tmp_path / "bad.v").write_text(v)
    with pytest.raises(arraycheck.ArrayCheckError, match="omtile_nodriver"):
        arraycheck.run(tmp_path / "bad.v", "parity5", m.funcs, m.order, None, tmp_path / "bad")


def test_driver_phase_pin_garbled_cannot_run(monkeypatch, tmp_path):
    """spec [drivers] phase garbled (a pin the driver models do not have): Icarus refuses the
    netlist; the check raises, it never passes."""
    funcs, order = exprmod.from_expr("a ^ b", ["a", "b"], MAXI, "g")
    monkeypatch.setitem(spec.load()["drivers"], "phase", "PRE")
    m = map_functions(funcs, order, "g")
    (tmp_path / "g.v").write_text(texts(m)["g.v"])
    with pytest.raises(arraycheck.ArrayCheckError, match="could not run"):
        arraycheck.run(tmp_path / "g.v", "g", m.funcs, m.order, None, tmp_path / "w")


# the damage to a copy of one driver model: its pre-discharge level inverted (the data driver's
# rails 1/1, the select driver's 0/0), or its phase read inverted (pre-discharge at EV = 1)
MODEL_DAMAGE = [
    ("omtile_drvd", "(EV === 1'b0) ? 1'b0", "(EV === 1'b0) ? 1'b1", "pre-discharge: doc_example/doc_example_bar expected 0/0, got 1/1"),
    ("omtile_drvs", "(EV === 1'b0) ? 1'b1", "(EV === 1'b0) ? 1'b0", "pre-discharge: doc_example/doc_example_bar expected 0/0, got x/x"),
    ("omtile_drvs", "EV === 1'b", "EV !== 1'b", "evaluation: doc_example/doc_example_bar expected 0/1, got x/x"),
]


@pytest.mark.parametrize("cell,old,new,cause", MODEL_DAMAGE, ids=["drvd-pre-1", "drvs-pre-0", "drvs-phase-inverted"])
def test_array_check_runs_the_driver_cells_models(cell, old, new, cause, mapped, tmp_path, monkeypatch):
    """The check compiles the cells' own models (cells/<name>/<name>.v): the clean models pass;
    one model's copy damaged (the rest clean), the check fails naming a vector and its phase."""
    from omtile.signoff import logic
    m, folder = _folder(mapped, "doc_example")
    assert {p.name for p in arraycheck.driver_models()} == {f"{n}.v" for n in set(m.arch.driver_cells.values())}
    assert arraycheck.run(folder / "doc_example.v", "doc_example", m.funcs, m.order, None, tmp_path / "ok") == []
    src = logic.model_path(spec.cell(cell))
    text = src.read_text()
    assert old in text
    bad = tmp_path / cell / f"{cell}.v"
    bad.parent.mkdir()
    bad.write_text(text.replace(old, new))
    real = logic.model_path
    monkeypatch.setattr(logic, "model_path", lambda c: bad if c["name"] == cell else real(c))
    probs = arraycheck.run(folder / "doc_example.v", "doc_example", m.funcs, m.order, None, tmp_path / "bad")
    assert probs and probs[0] == f"vector 0 (X1=0 X2=0 X3=0) {cause}", probs


def test_array_check_cannot_run_without_a_driver_model(mapped, tmp_path, monkeypatch):
    from omtile.signoff import logic
    m, folder = _folder(mapped, "mux")
    real = logic.model_path
    monkeypatch.setattr(logic, "model_path", lambda c: tmp_path / "none.v" if c["name"] == spec.load()["drivers"]["select"] else real(c))
    with pytest.raises(arraycheck.ArrayCheckError, match="none.v not found"):
        arraycheck.run(folder / "mux.v", "mux", m.funcs, m.order, None, tmp_path)


# ------------------------------------------------------------------------------ command line, bad input

def _cli(args: list[str], cwd: Path = ROOT, root: Path = ROOT) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(root / "src"), PDK=KIT)
    return subprocess.run([sys.executable, "-m", "omtile.mapping", *args], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=spec.load()["timeouts"]["flow_s"])


BAD = [
    (["--expr", "a & (b | ", "--order", "a,b"], "syntax error at column 10"),
    (["--expr", "a & $b", "--order", "a,b"], "syntax error at column 5"),
    (["--expr", "a & b c", "--order", "a,b,c"], "syntax error at column 7"),
    (["--expr", "a & b", "--order", "a"], "variable b is not in the order"),
    (["--expr", "a & b", "--order", "a,b,a"], "variable order: a appears twice"),
    (["--expr", "^".join(f"x{k}" for k in range(MAXI + 1)), "--order", ",".join(f"x{k}" for k in range(MAXI + 1))],
     f"{MAXI + 1} inputs in the order; the array serves at most {MAXI}"),
    (["--expr", "a & x", "--order", "a,x", "--name", "EV"], "cannot name the netlist's module"),
    (["--expr", "a & EV", "--order", "a,EV"], "EV is the netlist's phase port"),
    (["--expr", "a & module", "--order", "a,module"], "module is a Verilog keyword"),
    (["--expr", "   ", "--order", "a"], "empty expression"),
    (["--expr", "a", "--order", ""], "empty name"),
    (["--pla", "tests/cases/mapping/no_such.pla"], "cannot read"),
    (["--pla", "tests/cases/mapping/bad_width.pla"], "line 6: row has 3 inputs and 1 outputs, .i 4 .o 1"),
    (["--pla", "tests/cases/mapping/bad_count.pla"], ".p 3 but 2 rows"),
    (["--pla", "tests/cases/mapping/bad_char.pla"], "unknown character '2'"),
]


@pytest.mark.parametrize("args,msg", BAD, ids=[m for _a, m in BAD])
def test_bad_input_one_line_error_no_file(args, msg, tmp_path):
    out = tmp_path / "out"
    p = _cli([*args, "--out", str(out)])
    assert p.returncode == 2, p.stderr
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("omtile.mapping: error: ") and msg in lines[0], p.stderr
    assert not out.exists()


def test_as_many_inputs_as_the_array_serves_map(tmp_path):
    """The limit's other side (one more is a bad input above)."""
    xs = [f"x{k}" for k in range(MAXI)]
    ok = _cli(["--expr", "^".join(xs), "--order", ",".join(xs), "--out", str(tmp_path / "o")])
    assert ok.returncode == 0, ok.stderr


def test_outputs_limit_just(monkeypatch):
    """The adder's three outputs map with max_outputs 3, not with 2."""
    monkeypatch.setitem(spec.load()["array"], "max_outputs", 3)
    funcs, order = exprmod.read_pla(CASES_DIR / "adder2.pla", None, MAXI)
    map_functions(funcs, order, "adder2")
    monkeypatch.setitem(spec.load()["array"], "max_outputs", 2)
    with pytest.raises(MappingError, match="3 outputs; the array serves at most 2"):
        map_functions(funcs, order, "adder2")


@pytest.mark.parametrize("lengths", [(1, 3), (3, 1)])
def test_most_nodes_in_one_vertex_in_either_order(lengths):
    """msbt_max_nodes is the greatest vertex (and rows the lowest row + 1), whichever comes first."""
    verts = [[(r, c) for r in range(n)] for c, n in enumerate(lengths)]
    grid = {rc: place.Plb("node") for v in verts for rc in v}
    pl = place.Placement(grid, 1 + max(r for r, _ in grid), len(verts), {}, verts)
    assert pl.msbt_max_nodes == 3 and pl.rows == 3


def test_cli_writes_nothing_when_a_check_fails(tmp_path, monkeypatch):
    """The array function check fails (no Icarus on PATH): exit 1, one line, no file."""
    out = tmp_path / "out"
    env_path = os.environ["PATH"]
    monkeypatch.setenv("PATH", os.path.dirname(sys.executable))
    p = _cli(["--expr", "a^b", "--order", "a,b", "--out", str(out)])
    monkeypatch.setenv("PATH", env_path)
    assert p.returncode == 1 and "Icarus Verilog not usable" in p.stderr and len(p.stderr.strip().splitlines()) == 1
    assert not out.exists()


def test_make_map_target(tmp_path):
    out = tmp_path / "mk"
    env = dict(os.environ, PDK=KIT)
    p = subprocess.run(["make", "-s", "map", "EXPR=(X1 | X2) & !X3", "ORDER=X1,X2,X3", f"OUT={out}"], cwd=ROOT,
                       env=env, capture_output=True, text=True, timeout=spec.load()["timeouts"]["flow_s"])
    assert p.returncode == 0, p.stderr
    s = json.loads((out / "f.json").read_text())
    assert s["nodes"] == 3 and s["inputs"] == ["X1", "X2", "X3"]
    p = subprocess.run(["make", "-s", "map", f"PLA={CASES_DIR / 'adder2.pla'}", f"OUT={out}"], cwd=ROOT,
                       env=env, capture_output=True, text=True, timeout=spec.load()["timeouts"]["flow_s"])
    assert p.returncode == 0, p.stderr
    assert json.loads((out / "adder2.json").read_text())["outputs"] == ["c", "s1", "s0"]


def test_sbox8_fixture_is_the_s8_table():
    """The PLA's rows are the S8 table printed in its own header (row = b1 b6, column = b2..b5)."""
    text = (ROOT / "tests" / "fixtures" / "des_sbox8.pla").read_text()
    table = [[int(x) for x in ln.split(":")[1].split()] for ln in text.splitlines() if ln.startswith("# S8 row")]
    assert len(table) == 4 and all(sorted(r) == list(range(16)) for r in table)
    funcs, order = exprmod.read_pla(ROOT / "tests" / "fixtures" / "des_sbox8.pla", None, MAXI)
    for k in range(64):
        v = exprmod.vector(k, order)
        row, col = 2 * v["b1"] + v["b6"], 8 * v["b2"] + 4 * v["b3"] + 2 * v["b4"] + v["b5"]
        assert sum(f.evaluate(v) << (3 - i) for i, f in enumerate(funcs)) == table[row][col]


def test_benchmark_prints_and_writes_its_result(tmp_path):
    """The benchmark (printed, not gated): parity 5 and 8 and each S-box 8 bit under two orders."""
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PDK=KIT)
    p = subprocess.run([sys.executable, "-m", "omtile.mapping.bench", "--build", str(tmp_path)], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=spec.load()["timeouts"]["flow_s"])
    assert p.returncode == 0, p.stderr
    print(p.stdout)
    r = json.loads((tmp_path / "results" / "mapping.json").read_text())
    cases = [(x["case"], x["order_name"]) for x in r["rows"]]
    assert len(cases) == 12 and len(set(cases)) == 12
    par = {(x["case"], x["order_name"]): x["plbs"] for x in r["rows"] if x["case"].startswith("parity")}
    assert set(par.values()) == {5, 8}
    bench_out = ROOT / "build" / "mapping-bench.txt"
    bench_out.parent.mkdir(parents=True, exist_ok=True)
    bench_out.write_text(p.stdout)
