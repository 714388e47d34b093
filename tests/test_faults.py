"""The fixed damage list (tests/faults/table.toml) on every cell of the spec's table: each patch,
applied to a copy of the tree with no fuzz, must make its gate report "fail" with a result that
names the cause; the clean run's result of that gate must not hold the same text."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import KIT, ROOT, result, run_flow, work
from omtile import runinfo, spec

FAULTS_DIR = ROOT / "tests" / "faults"
TABLE = tomllib.loads((FAULTS_DIR / "table.toml").read_text())["fault"]
COPY = ["src", "cells", "spec", "docs"]
PAIRS = [(f, cell, e) for f in TABLE for cell, e in f["cells"].items() if "patch" in e]
IDS = [f"{f['id']}-{cell}" for f, cell, _ in PAIRS]


def table_problems(table: list[dict], cells: list[str]) -> list[str]:
    """Each fault has, for each cell of the spec, a patch with its expected cause or the reason
    it does not fit; no entry names a cell outside the spec."""
    out = []
    for f in table:
        for k in ("id", "what", "gate", "steps", "cells"):
            if k not in f:
                out.append(f"fault {f.get('id', '?')}: no {k}")
        for c in cells:
            e = f.get("cells", {}).get(c)
            if e is None:
                out.append(f"fault {f.get('id')}: no entry for cell {c} (a patch, or why it does not fit)")
            elif "patch" in e and not e.get("expect"):
                out.append(f"fault {f.get('id')} on {c}: a patch without its expected cause")
            elif "patch" not in e and not str(e.get("why", "")).strip():
                out.append(f"fault {f.get('id')} on {c}: neither a patch nor why it does not fit")
        for c in f.get("cells", {}):
            if c not in cells:
                out.append(f"fault {f.get('id')}: cell {c} is not in the spec's table")
    return out


def copy_tree(dst: Path) -> Path:
    for d in COPY:
        shutil.copytree(ROOT / d, dst / d, ignore=shutil.ignore_patterns("__pycache__"))
    return dst


def apply(patch: Path, tree: Path, dry: bool = False) -> subprocess.CompletedProcess:
    """patch -p1 -F0: the patch must apply exactly (offsets allowed, no fuzz)."""
    return subprocess.run(["patch", "-p1", "-F0", "--batch", "--forward", *(["--dry-run"] if dry else []),
                           "-d", str(tree), "-i", str(patch)], capture_output=True, text=True)


def test_table_covers_every_cell_of_the_spec():
    assert table_problems(TABLE, list(spec.cells())) == []


def test_table_check_flags_a_cell_without_entries():
    """A second cell in the spec with no table entry under a fault is flagged, and so is a patch
    without its cause and an entry with neither a patch nor a reason."""
    cells = list(spec.cells()) + ["nocell"]
    probs = table_problems(TABLE, cells)
    assert len(probs) == len(TABLE) and all("nocell" in p for p in probs)
    bad = [{**TABLE[0], "cells": {c: {"patch": "x.patch"} for c in spec.cells()}},
           {**TABLE[1], "cells": {c: {} for c in spec.cells()}}]
    assert len(table_problems(bad, list(spec.cells()))) == 2 * len(spec.cells())


def test_every_patch_is_listed_and_says_it_is_a_test_bug():
    # the flow-level patches (tests/faults/flow.toml, tests/test_mapping_faults.py) are listed there
    flow = {f["patch"] for f in tomllib.loads((FAULTS_DIR / "flow.toml").read_text())["fault"]}
    patches = sorted(str(p.relative_to(FAULTS_DIR)) for p in FAULTS_DIR.glob("*/*.patch")
                     if str(p.relative_to(FAULTS_DIR)) not in flow)
    assert patches == sorted(e["patch"] for _f, _c, e in PAIRS)
    assert not list(FAULTS_DIR.glob("*.patch")), "patches live in tests/faults/<cell>/"
    for p in patches:
        head = (FAULTS_DIR / p).read_text().splitlines()[:2]
        assert any("DELIBERATE TEST BUG" in ln for ln in head), p


@pytest.mark.parametrize("fault,cell,entry", PAIRS, ids=IDS)
def test_patch_applies_to_the_clean_tree_without_fuzz(fault, cell, entry):
    p = apply(FAULTS_DIR / entry["patch"], ROOT, dry=True)
    assert p.returncode == 0, f"{entry['patch']} does not apply with -F0: {p.stdout} {p.stderr}"


def test_a_patch_on_stale_context_is_refused(tmp_path):
    """-F0 refuses a patch whose context lines no longer match (fuzz would have applied it)."""
    _f, _c, e = PAIRS[0]
    text = (FAULTS_DIR / e["patch"]).read_text().splitlines(keepends=True)
    k = next(i for i, ln in enumerate(text) if ln.startswith("@@")) + 1   # first context line
    text[k] = " " + text[k][1:].rstrip("\n") + "  # stale\n"
    stale = tmp_path / "stale.patch"
    stale.write_text("".join(text))
    assert apply(stale, ROOT, dry=True).returncode != 0


@pytest.mark.parametrize("fault,cell,entry", PAIRS, ids=IDS)
def test_expect_is_absent_from_the_clean_run(fault, cell, entry, signoff_build):
    """The catch text names the cause: the clean run's result of the same gate does not hold it."""
    text = runinfo.result_path(fault["gate"], signoff_build, cell).read_text()
    assert result(signoff_build, fault["gate"], cell)["verdict"] == "pass"
    assert entry["expect"] not in text, f"{entry['expect']!r} is in the clean {fault['gate']} result of {cell}"


def run_fault(fault: dict, cell: str, entry: dict, where: Path, clean: Path) -> dict:
    """One planted fault: a copy of the tree, the patch applied with -F0, the fault's steps on
    its cell; returns the patch and flow outcomes and the gate's result (None when missing)."""
    tree = copy_tree(where / "tree")
    p = apply(FAULTS_DIR / entry["patch"], tree)
    out = {"patch_rc": p.returncode, "patch_out": p.stdout + p.stderr}
    if p.returncode != 0:
        return out
    build = tree / "build"
    if "views" in fault["steps"] and (work(clean, cell) / "char").is_dir():
        # the views check regenerates the Liberty from the characterisation of the clean run
        # (a cell without Liberty, the edge cell, has none)
        shutil.copytree(work(clean, cell) / "char", work(build, cell) / "char")
    r = run_flow(fault["steps"] + ["--cell", cell], build, root=tree)
    f = runinfo.result_path(fault["gate"], build, cell)
    out.update(flow_rc=r.returncode, stdout=r.stdout[-4000:],
               text=f.read_text() if f.exists() else None)
    return out


@pytest.fixture(scope="session")
def fault_runs(signoff_build, tmp_path_factory) -> dict:
    """Every planted fault of the table, spec flow.fault_jobs at once (each its own flow
    process on its own copy of the tree)."""
    import concurrent.futures as cf
    base = tmp_path_factory.mktemp("faults")
    jobs = int(spec.load()["flow"]["fault_jobs"])
    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {i: ex.submit(run_fault, f, c, e, base / i, signoff_build) for i, (f, c, e) in zip(IDS, PAIRS)}
        return {i: fu.result() for i, fu in futs.items()}


@pytest.mark.parametrize("fault,cell,entry", PAIRS, ids=IDS)
def test_fault_is_caught(fault, cell, entry, fault_runs):
    import json
    r = fault_runs[f"{fault['id']}-{cell}"]
    assert r["patch_rc"] == 0, f"patch does not apply with -F0: {r['patch_out']}"
    assert r["text"] is not None, f"{entry['patch']}: no {fault['gate']} result\n{r['stdout']}"
    res = json.loads(r["text"])
    assert res["verdict"] == "fail", f"{entry['patch']}: gate {fault['gate']} gave {res['verdict']}\n{r['stdout']}"
    assert entry["expect"] in r["text"], f"{entry['patch']}: {entry['expect']!r} not in the {fault['gate']} result"
    assert r["flow_rc"] == 1
    if fault["id"] == "lvs-port-swap":
        # run_lvs.py alone passes the lone cell (ports matched by name); the positional array fails
        assert res["cell"]["verdict"] == "pass"
        assert res["array_4x4_positional"]["verdict"] == "fail"


def test_flow_lists_a_second_cell_of_a_spec_copy(tmp_path):
    """Adding a cell is a table entry (and its folder and generator): a copy of the spec with a
    second entry makes the flow list it with its steps, and --cell takes it."""
    text = (ROOT / "spec" / "omtile.toml").read_text()
    first = next(iter(spec.cells()))
    extra = f"""
[cells.nocell_dc]
name = "nocell_dc"
generator = "{spec.cell(first)['generator']}"
check = "dc"
ports = ["IN", "OUT", "VDD", "VSS"]
directions = {{ IN = "input", OUT = "output", VDD = "inout", VSS = "inout" }}
dc = [{{ inputs = {{ IN = 0 }}, expect = {{ OUT = [0.9, 1.0] }} }}]
"""
    sp = tmp_path / "omtile.toml"
    sp.write_text(text.rstrip("\n") + "\n" + extra)       # appended: the last cell of the table
    env = dict(os.environ, OMTILE_SPEC=str(sp), PYTHONPATH=str(ROOT / "src"), PDK=KIT)
    p = subprocess.run([sys.executable, "-m", "omtile.flow", "list"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=spec.load()["timeouts"]["flow_s"])
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert [ln.split(":")[0] for ln in lines] == [*spec.cells(), "nocell_dc"]
    dc = lines[-1]
    assert "check dc" in dc and "folder cells/nocell_dc" in dc
    assert "n/a: char sta xcheck balance compare chain" in dc   # no arcs, no pairs, not the compare cell, no chain path
    p = subprocess.run([sys.executable, "-m", "omtile.flow", "list", "--cell", "nocell"], cwd=ROOT,
                       env=env, capture_output=True, text=True, timeout=spec.load()["timeouts"]["flow_s"])
    assert p.returncode != 0 and "nocell" in p.stderr
