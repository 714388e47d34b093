"""Shared fixtures: one run of the whole sign-off of every cell of the spec's table, rebuilt from
source, per test session. CELL is the first cell of the table (the PLB today)."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from omtile import flow, runinfo, spec  # noqa: E402

KIT = spec.load()["kit"]["name"]
os.environ["PDK"] = KIT
CELL = next(iter(spec.cells()))


def run_flow(steps: list[str], build: Path, root: Path = ROOT, timeout: float | None = None) -> subprocess.CompletedProcess:
    """The flow in a subprocess; the time-out (spec timeouts.flow_s) is a safety net only."""
    env = dict(os.environ, PYTHONPATH=str(root / "src"), PDK=KIT)
    return subprocess.run([sys.executable, "-m", "omtile.flow", *steps, "--build", str(build)],
                          cwd=root, env=env, capture_output=True, text=True,
                          timeout=timeout or spec.load()["timeouts"]["flow_s"])


@pytest.fixture(scope="session")
def signoff_build() -> Path:
    """build/test-flow: every step of the flow on every cell of the table, from its generator."""
    b = ROOT / "build" / "test-flow"
    if b.exists():
        shutil.rmtree(b)
    p = run_flow(flow.STEPS + flow.TILE_STEPS, b)
    (b / "flow.out").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    print(p.stdout)
    return b


def result(build: Path, step: str, cell: str = CELL) -> dict:
    """A step's result for one cell (build/results/<cell>/<step>.json)."""
    return json.loads(runinfo.result_path(step, build, cell).read_text())


def work(build: Path, cell: str = CELL) -> Path:
    """The work files of one cell's steps (build/cells/<cell>/)."""
    return flow.work_dir(build, cell)


@pytest.fixture(scope="session")
def arrays_build() -> tuple[Path, subprocess.CompletedProcess]:
    """build/test-arrays: `python -m omtile.arrays.report` (what `make arrays` runs) once per
    session: every function of spec [reference] as a via-programmed array macro, drawn, signed
    off (DRC, LVS, LEF and pin access), re-simulated on every vector (--sim) and characterised
    (--liberty); the array tests read it. Its output (with each array's wall time) is kept in
    build/test-arrays/arrays.out for .ci/run to print."""
    b = ROOT / "build" / "test-arrays"
    if b.exists():
        shutil.rmtree(b)
    b.mkdir(parents=True)
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PDK=KIT)
    p = subprocess.run([sys.executable, "-m", "omtile.arrays.report", "--build", str(b)], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=2 * spec.load()["timeouts"]["flow_s"])
    (b / "arrays.out").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    return b, p


def array_case(arrays_build, cid: str) -> dict:
    """One array of the session's arrays build: its process (the report's, shared by every
    array), its result, its folder."""
    b, p = arrays_build
    out = b / "arrays" / cid
    f = out / f"{cid}_array.json"
    r = json.loads(f.read_text()) if f.is_file() else {}
    return {"proc": p, "res": r, "out": out, "wall_s": r.get("seconds")}
