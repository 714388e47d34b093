"""The flow-level planted patches of tests/faults/flow.toml (the mapping flow and its emitted
files): each, applied to a copy of the tree with no fuzz, makes the mapping command fail with one
line naming the cause; the clean tree passes the same command."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import KIT, ROOT
from omtile import spec

FAULTS_DIR = ROOT / "tests" / "faults"
# the mapping faults of flow.toml (its tile faults, kind = "tile", are run by tests/test_mixed.py)
FLOW = [f for f in tomllib.loads((FAULTS_DIR / "flow.toml").read_text())["fault"] if f.get("kind", "mapping") == "mapping"]
COPY = ["src", "cells", "spec", "tests/cases/mapping"]


def copy_tree(dst: Path) -> Path:
    for d in COPY:
        shutil.copytree(ROOT / d, dst / d, ignore=shutil.ignore_patterns("__pycache__"))
    return dst


def run(tree: Path, args: list[str], out: Path) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(tree / "src"), PDK=KIT)
    return subprocess.run([sys.executable, "-m", "omtile.mapping", *[a.replace("{out}", str(out)) for a in args]],
                          cwd=tree, env=env, capture_output=True, text=True,
                          timeout=spec.load()["timeouts"]["flow_s"])


def apply(patch: Path, tree: Path, dry: bool = False) -> subprocess.CompletedProcess:
    return subprocess.run(["patch", "-p1", "-F0", "--batch", "--forward", *(["--dry-run"] if dry else []),
                           "-d", str(tree), "-i", str(patch)], capture_output=True, text=True)


def test_table_and_patches():
    ids = [f["id"] for f in FLOW]
    assert ids == ["fault-bdd-merge", "fault-bitstream-flip", "fault-via-deleted"]
    for f in FLOW:
        for k in ("id", "what", "patch", "args", "expect"):
            assert f.get(k), (f.get("id"), k)
        head = (FAULTS_DIR / f["patch"]).read_text().splitlines()[:2]
        assert any("DELIBERATE TEST BUG" in ln for ln in head), f["patch"]
    listed = sorted(f["patch"] for f in FLOW)
    assert sorted(str(p.relative_to(FAULTS_DIR)) for p in (FAULTS_DIR / "mapping").glob("*.patch")) == listed


@pytest.mark.parametrize("f", FLOW, ids=[f["id"] for f in FLOW])
def test_clean_tree_passes_the_same_command(f, tmp_path):
    assert apply(FAULTS_DIR / f["patch"], ROOT, dry=True).returncode == 0, "patch does not apply with -F0"
    p = run(ROOT, f["args"], tmp_path / "out")
    assert p.returncode == 0, p.stderr
    assert f["expect"] not in p.stdout + p.stderr


@pytest.mark.parametrize("f", FLOW, ids=[f["id"] for f in FLOW])
def test_flow_fault_is_caught(f, tmp_path):
    tree = copy_tree(tmp_path / "tree")
    p = apply(FAULTS_DIR / f["patch"], tree)
    assert p.returncode == 0, f"{f['patch']} does not apply with -F0: {p.stdout} {p.stderr}"
    out = tmp_path / "out"
    r = run(tree, f["args"], out)
    lines = r.stderr.strip().splitlines()
    assert r.returncode == 1, r.stdout + r.stderr
    assert len(lines) == 1 and f["expect"] in lines[0], r.stderr
    assert not out.exists()
