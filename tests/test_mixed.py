"""The first mixed tile (tile step mixed, arrays.mixed): the spec's [mixed_tile] placement of the
leaves, built from each cell's gds-step GDS, passes the kit DRC and the positional LVS; a missing
or garbled input fails; the tile faults of tests/faults/flow.toml (kind = "tile") are caught with
their cause named."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import KIT, ROOT, run_flow
from omtile import flow, runinfo, spec
from omtile.arrays import mixed
from omtile.signoff.kit import SignoffError

FAULTS_DIR = ROOT / "tests" / "faults"
TILE = [f for f in tomllib.loads((FAULTS_DIR / "flow.toml").read_text())["fault"] if f.get("kind") == "tile"]
COPY = ["src", "cells", "spec", "docs"]


@pytest.fixture(scope="module")
def gds_build(tmp_path_factory) -> Path:
    """Every cell's gds step (the tile reads what the gds step wrote)."""
    b = tmp_path_factory.mktemp("mixed") / "build"
    p = run_flow(["gds"], b)
    (b / "gds.out").write_text(p.stdout + p.stderr)
    return b


@pytest.fixture(scope="module")
def clean(gds_build) -> dict:
    return mixed.check(gds_build, gds_build / "cells" / "tile" / "mixed")


def test_placement_is_four_rows_ended_by_edge_cells():
    rows = mixed.placement()
    assert len(rows) == 4
    for r in rows:
        assert r[0] == r[-1] == "omtile_edge"
        assert len(r) - 2 == 4                 # four tile positions between the edge cells
        assert r[1] in (spec.load()["drivers"]["select"], spec.load()["drivers"]["data"])


def test_clean_tile_passes_drc_and_positional_lvs(clean):
    assert clean["verdict"] == "pass", clean["causes"]
    assert clean["drc"]["violations"] == 0 and clean["lvs"]["verdict"] == "pass"
    inst = clean["placement"]["instances"]
    ends = {(i["row"], i["orientation"]) for i in inst if i["cell"] == "omtile_edge" and i["col"] > 0}
    assert ends == {(0, "MY"), (1, "MXMY"), (2, "MY"), (3, "MXMY")}
    # each row ends with its mirrored edge cell: the row's width is where that cell's outer side is
    for r, w in enumerate(clean["placement"]["row_widths_um"]):
        last = max((i for i in inst if i["row"] == r), key=lambda i: i["col"])
        assert last["cell"] == "omtile_edge" and last["x_um"] == pytest.approx(w - 0.96)


def test_missing_gds_fails_naming_the_cell(gds_build, tmp_path):
    b = tmp_path / "b"
    shutil.copytree(gds_build / "cells", b / "cells")
    (b / "cells" / "omtile_edge" / "gds" / "omtile_edge.gds").unlink()
    with pytest.raises(SignoffError, match="omtile_edge"):
        mixed.check(b, tmp_path / "w")


def test_garbled_gds_fails(gds_build, tmp_path):
    b = tmp_path / "b"
    shutil.copytree(gds_build / "cells", b / "cells")
    (b / "cells" / "omtile_plb" / "gds" / "omtile_plb.gds").write_bytes(b"not a GDS")
    with pytest.raises(SignoffError, match="omtile_plb"):
        mixed.check(b, tmp_path / "w")


@pytest.mark.parametrize("bad", [None, {"rows": []}, {"rows": [[]]}, {"rows": [["omtile_plb", 3]]},
                                 {"rows": [["omtile_plb", "nocell"]]}])
def test_garbled_placement_fails(bad):
    s = {k: v for k, v in spec.load().items() if k != "mixed_tile"}
    if bad is not None:
        s["mixed_tile"] = bad
    with pytest.raises(SignoffError):
        mixed.placement(s)


def test_flow_runs_the_tile_step_after_the_cells(gds_build, clean):
    """`flow mixed` (no --cell) writes results/tile/mixed.json with the same verdict."""
    r = run_flow(["mixed"], gds_build)
    res = json.loads(runinfo.result_path("mixed", gds_build, flow.TILE).read_text())
    assert res["verdict"] == clean["verdict"], r.stdout
    assert r.returncode == (0 if clean["verdict"] == "pass" else 1)


def _apply(patch: Path, tree: Path, dry: bool = False) -> subprocess.CompletedProcess:
    return subprocess.run(["patch", "-p1", "-F0", "--batch", "--forward", *(["--dry-run"] if dry else []),
                           "-d", str(tree), "-i", str(patch)], capture_output=True, text=True)


def test_tile_faults_are_listed_and_say_they_are_test_bugs():
    assert [f["id"] for f in TILE] == ["tile-gap", "tile-supply-label-unmirrored"]
    listed = sorted(f["patch"] for f in TILE)
    assert sorted(str(p.relative_to(FAULTS_DIR)) for p in (FAULTS_DIR / "tile").glob("*.patch")) == listed
    for f in TILE:
        head = (FAULTS_DIR / f["patch"]).read_text().splitlines()[:2]
        assert any("DELIBERATE TEST BUG" in ln for ln in head)
        assert _apply(FAULTS_DIR / f["patch"], ROOT, dry=True).returncode == 0


@pytest.mark.parametrize("f", TILE, ids=[f["id"] for f in TILE])
def test_tile_fault_is_caught(f, clean, tmp_path):
    assert f["expect"] not in json.dumps(clean)
    tree = tmp_path / "tree"
    for d in COPY:
        shutil.copytree(ROOT / d, tree / d, ignore=shutil.ignore_patterns("__pycache__"))
    assert _apply(FAULTS_DIR / f["patch"], tree).returncode == 0
    b = tree / "build"
    env = dict(os.environ, PYTHONPATH=str(tree / "src"), PDK=KIT)
    p = subprocess.run([sys.executable, "-m", "omtile.flow", "gds", "mixed", "--build", str(b)], cwd=tree,
                       env=env, capture_output=True, text=True, timeout=spec.load()["timeouts"]["flow_s"])
    res = json.loads(runinfo.result_path("mixed", b, flow.TILE).read_text())
    assert res["verdict"] == "fail", (res.get("error"), p.stdout)
    assert any(f["expect"] in c for c in res["causes"]), res["causes"][:5]
    assert p.returncode == 1


def test_datasheet_section_names_the_run_and_the_verdicts(tmp_path):
    import json
    from omtile import flow
    from omtile.arrays import mixed
    assert "Not run in this build." in mixed.section(tmp_path)
    d = tmp_path / "results" / flow.TILE
    d.mkdir(parents=True)
    (d / "mixed.json").write_text(json.dumps({
        "verdict": "fail", "causes": ["drc: M1.b x2"], "run": {"command": "c", "date": "d", "commit": "abc", "where": "w"},
        "placement": {"height_um": 13.44}, "drc": {"violations": 2, "verdict": "fail"}, "lvs": {"verdict": "pass"}}))
    text = "\n".join(mixed.section(tmp_path))
    assert "commit abc" in text and "verdict fail" in text and "2 violations (fail)" in text
    assert "Causes: drc: M1.b x2" in text
