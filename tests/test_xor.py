"""Kit-XOR sign-off (omtile.signoff.xor): our PLB is no kit cell; copies of a kit cell, moved,
renamed, rotated or mirrored, are caught; a one-grid-step change is not equal; inputs that
stop the check from running raise XorError (CLI exit 2). All GDS is built into tmp_path."""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import CELL
from omtile import runinfo, spec, tech
from omtile.cells import plb
from omtile.signoff import xor

KIT_CELL = "sg13g2_mux2_1"
FAKE = "omtile_fake"


@pytest.fixture(scope="module")
def kit() -> kdb.Layout:
    ly = kdb.Layout()
    ly.read(str(xor.default_kit_gds()))
    return ly


@pytest.fixture(scope="module")
def plb_gds(tmp_path_factory) -> Path:
    p = tmp_path_factory.mktemp("plb") / "omtile_plb.gds"
    plb.build(p)
    return p


def _copy(kit: kdb.Layout, trans: kdb.Trans | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    """A new layout holding the kit cell under the name omtile_fake, optionally transformed."""
    ly = kdb.Layout()
    ly.dbu = kit.dbu
    c = ly.create_cell(FAKE)
    c.copy_tree(kit.cell(KIT_CELL))
    if trans is not None:
        c.transform(trans)
    return ly, c


def _write(ly: kdb.Layout, path: Path) -> Path:
    ly.write(str(path))
    return path


def test_spec_layers():
    assert xor.layer_names() == ["Activ", "GatPoly", "Metal1"]


def test_plb_equals_no_kit_cell(plb_gds):
    r = xor.compare(plb_gds, CELL)
    assert r["verdict"] == "pass"
    assert r["equal_to"] == [] and r["matches"] == []
    assert r["cell"] == "omtile_plb"
    assert r["kit_cells_compared"] > 0
    assert r["layers"] == ["Activ", "GatPoly", "Metal1"]
    assert r["closest"]["xor_area_um2"] > 0
    assert r["closest_relative"]["xor_rel"] > 0


def test_renamed_copy_is_caught(kit, tmp_path):
    ly, _ = _copy(kit, kdb.Trans(kdb.Vector(12345, -6789)))    # renamed and moved
    r = xor.compare(_write(ly, tmp_path / "fake.gds"), FAKE)
    assert r["verdict"] == "fail"
    assert r["cell"] == FAKE
    assert r["equal_to"] == [KIT_CELL]
    assert {"kit_cell": KIT_CELL, "orientation": "R0"} in r["matches"]
    assert r["closest"]["kit_cell"] == KIT_CELL and r["closest"]["xor_area_um2"] == 0


@pytest.mark.parametrize("orient", list(xor.ORIENTATIONS))
def test_oriented_copy_is_caught(kit, tmp_path, orient):
    t = xor.ORIENTATIONS[orient]
    ly, _ = _copy(kit, t)
    r = xor.compare(_write(ly, tmp_path / "fake.gds"))   # the only top cell
    assert r["verdict"] == "fail"
    assert r["equal_to"] == [KIT_CELL]
    undo = next(o for o, u in xor.ORIENTATIONS.items() if u == t.inverted())
    assert {"kit_cell": KIT_CELL, "orientation": undo} in r["matches"]


def test_one_grid_step_is_not_equal(kit, tmp_path):
    """Activ and GatPoly equal, one Metal1 polygon moved by one grid step: not equal."""
    ly, c = _copy(kit)
    m1 = ly.find_layer(*tech.layer("Metal1"))
    step = int(round(tech.grid() / ly.dbu))
    joint = kdb.Box()
    for n in xor.layer_names():
        joint += kdb.Region(c.begin_shapes_rec(ly.find_layer(*tech.layer(n)))).bbox()
    merged = kdb.Region(c.shapes(m1)).merged()
    # a polygon well inside the joint bounding box, so the alignment corner stays put
    inner = [p for p in merged.each()
             if p.bbox().left > joint.left + step and p.bbox().right + step < joint.right
             and p.bbox().bottom > joint.bottom and p.bbox().top < joint.top]
    assert inner, "no inner Metal1 polygon in the kit cell"
    moved = kdb.Region()
    for p in merged.each():
        moved.insert(p.moved(step, 0) if p == inner[0] else p)
    c.shapes(m1).clear()
    c.shapes(m1).insert(moved)
    r = xor.compare(_write(ly, tmp_path / "nudged.gds"), FAKE)
    assert r["verdict"] == "pass"
    assert r["equal_to"] == []
    near = r["closest"]
    assert near["kit_cell"] == KIT_CELL and near["orientation"] == "R0"
    by = near["xor_area_by_layer_um2"]
    assert by["Activ"] == 0 and by["GatPoly"] == 0      # two layers match on their own ...
    assert by["Metal1"] > 0                              # ... but Metal1 does not


def test_missing_gds(tmp_path):
    with pytest.raises(xor.XorError, match="not found"):
        xor.compare(tmp_path / "absent.gds")


def test_garbled_gds(tmp_path):
    p = tmp_path / "garbled.gds"
    p.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream" * 3)
    with pytest.raises(xor.XorError, match="cannot be read"):
        xor.compare(p)


def test_missing_cell(plb_gds):
    with pytest.raises(xor.XorError, match="not in"):
        xor.compare(plb_gds, "no_such_cell")


def test_no_activ(tmp_path):
    ly = plb.build()
    ly.clear_layer(ly.find_layer(*tech.layer("Activ")))
    p = _write(ly, tmp_path / "no_activ.gds")
    with pytest.raises(xor.XorError, match="no Activ"):
        xor.compare(p)


def test_kit_gds_missing(plb_gds, tmp_path):
    with pytest.raises(xor.XorError, match="not found"):
        xor.compare(plb_gds, kit_gds=tmp_path / "nokit" / "sg13g2_stdcell.gds")


def test_kit_root_missing(plb_gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(xor.XorError, match="kit not found"):
        xor.compare(plb_gds)


def test_kit_gds_without_cells(plb_gds, tmp_path):
    empty = kdb.Layout()
    p = _write(empty, tmp_path / "empty_kit.gds")
    with pytest.raises(xor.XorError, match="no cells"):
        xor.compare(plb_gds, kit_gds=p)


def test_cli_exit_codes(plb_gds, kit, tmp_path, capsys):
    out = tmp_path / "xor.json"
    assert xor.main(["--gds", str(plb_gds), "--cell", "omtile_plb", "--out", str(out)]) == 0
    d = json.loads(out.read_text())
    assert d["verdict"] == "pass" and "run" in d and d["wall_s"] >= 0
    assert "wall time" in capsys.readouterr().out

    ly, _ = _copy(kit)
    fake = _write(ly, tmp_path / "fake.gds")
    assert xor.main(["--gds", str(fake), "--out", str(out)]) == 1
    d = json.loads(out.read_text())
    assert d["verdict"] == "fail" and d["equal_to"] == [KIT_CELL]

    assert xor.main(["--gds", str(tmp_path / "absent.gds"), "--out", str(out)]) == 2
    d = json.loads(out.read_text())
    assert d["verdict"] == "fail" and "not found" in d["error"]


def test_cli_default_result(plb_gds, tmp_path, monkeypatch):
    monkeypatch.setattr(runinfo, "BUILD", tmp_path)
    assert xor.main(["--gds", str(plb_gds)]) == 0
    d = runinfo.read_result("xor", tmp_path)
    assert d["verdict"] == "pass" and d["cell"] == "omtile_plb"
    assert d["run"]["command"].startswith("python -m omtile.signoff.xor")
