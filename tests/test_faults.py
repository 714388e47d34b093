"""The fixed list of planted faults (tests/faults/list.toml): each patch, applied to a copy of
the tree, must make its named gate report "fail"."""
from __future__ import annotations

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT, result, run_flow

FAULTS = tomllib.loads((ROOT / "tests" / "faults" / "list.toml").read_text())["fault"]
COPY = ["src", "cells", "spec", "docs"]


def copy_tree(dst: Path) -> Path:
    for d in COPY:
        shutil.copytree(ROOT / d, dst / d, ignore=shutil.ignore_patterns("__pycache__"))
    return dst


def test_every_patch_is_listed_and_says_it_is_a_test_bug():
    patches = sorted(p.name for p in (ROOT / "tests" / "faults").glob("*.patch"))
    assert patches == sorted(f["patch"] for f in FAULTS)
    for p in patches:
        head = (ROOT / "tests" / "faults" / p).read_text().splitlines()[:2]
        assert any("DELIBERATE TEST BUG" in ln for ln in head), p


@pytest.mark.parametrize("fault", FAULTS, ids=[f["patch"] for f in FAULTS])
def test_fault_is_caught(fault, tmp_path, signoff_build):
    tree = copy_tree(tmp_path / "tree")
    patch = ROOT / "tests" / "faults" / fault["patch"]
    p = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(tree), "-i", str(patch)],
                       capture_output=True, text=True)
    assert p.returncode == 0, f"patch does not apply: {p.stdout} {p.stderr}"
    build = tree / "build"
    if "views" in fault["steps"]:
        # the views check regenerates the Liberty from the characterisation of the clean run
        shutil.copytree(signoff_build / "char", build / "char")
    r = run_flow(fault["steps"], build, root=tree)
    res = result(build, fault["gate"])
    text = (build / "results" / f"{fault['gate']}.json").read_text()
    assert res["verdict"] == "fail", f"{fault['patch']}: gate {fault['gate']} gave {res['verdict']}\n{r.stdout}"
    assert fault["expect"] in text, f"{fault['patch']}: '{fault['expect']}' not in the {fault['gate']} result"
    assert r.returncode == 1
    if fault["patch"] == "lvs_port_swap.patch":
        # run_lvs.py alone passes the lone cell (ports matched by name); the positional array fails
        assert res["cell"]["verdict"] == "pass"
        assert res["array_4x4_positional"]["verdict"] == "fail"
