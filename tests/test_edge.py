"""The edge cell (omtile_edge): its DC test (supply current of a cell with no signal pins, well
ties read from the kit LVS database) and its LVS beside the PLB (the kit deck drops a circuit
without devices). The supply-current check runs on a made-up cell written as SPICE
(tests/cases/dc/nocell_tap.spice, 1 GOhm between the supplies); the tie check on the edge cell
drawn by its generator, clean and with one tap contact removed."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import ROOT
from omtile import spec, tech
from omtile.cells import edge
from omtile.signoff import lvs, sim, xor
from omtile.signoff.kit import SignoffError

NET = ROOT / "tests" / "cases" / "dc" / "nocell_tap.spice"
TAP = {"name": "nocell_tap", "check": "dc", "ports": ["VDD", "VSS"],
       "directions": {"VDD": "inout", "VSS": "inout"}, "dc": [{"max_supply_na": 2.0}]}
EDGE = spec.cell("omtile_edge")
CDL = ROOT / "cells" / "omtile_edge" / "omtile_edge.cdl"


def tap(*limits):
    return {**TAP, "dc": [{"max_supply_na": v} for v in limits]}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    d = tmp_path_factory.mktemp("tap")
    return {c: sim.run_dc(NET, TAP, c, d / c)["supply"][0]["i_na"] for c in spec.corners()}


def test_supply_current_is_vdd_over_the_resistor(measured):
    for c, i in measured.items():
        assert i == pytest.approx(spec.corners()[c]["vdd"], rel=1e-3)


@pytest.mark.parametrize("side,want", [("above", True), ("below", False)])
def test_limit_just_past_the_measured_current(measured, tmp_path, side, want):
    """The limit a hair above the measured current passes, a hair below fails and the problem
    names the entry, the corner, the supply and both currents."""
    i = measured["typ"]
    lim = i * (1 + 1e-4) if side == "above" else i * (1 - 1e-4)
    r = sim.run_dc(NET, tap(lim), "typ", tmp_path)
    assert r["supply"][0]["ok"] is want
    if want:
        assert r["problems"] == []
    else:
        assert len(r["problems"]) == 1
        assert r["problems"][0].startswith("dc[0] typ") and "I(VDD) = " in r["problems"][0]


def test_one_corner_fails_the_other_passes(measured, tmp_path):
    """A limit between the slow (1.08 V) and the typ (1.2 V) current: typ fails, slow passes."""
    lim = (measured["typ"] + measured["slow"]) / 2
    r = {c: sim.run_dc(NET, tap(lim), c, tmp_path / c) for c in ("typ", "slow")}
    assert [p["ok"] for p in r["typ"]["supply"]] == [False]
    assert [p["ok"] for p in r["slow"]["supply"]] == [True] and r["slow"]["problems"] == []


def test_one_entry_fails_the_other_passes(measured, tmp_path):
    i = measured["typ"]
    r = sim.run_dc(NET, tap(i * 2, i / 2), "typ", tmp_path)
    assert [p["ok"] for p in r["supply"]] == [True, False]
    assert len(r["problems"]) == 1 and r["problems"][0].startswith("dc[1] typ")


@pytest.mark.parametrize("bad", [[], [{}], [{"max_supply_na": -1.0}], [{"max_supply_na": "1"}],
                                 [{"max_supply_na": True}], [{"inputs": {"VDD": 1}, "max_supply_na": 1.0}]])
def test_garbled_supply_entries_fail(tmp_path, bad):
    with pytest.raises(SignoffError):
        sim.run_dc(NET, {**TAP, "dc": bad}, "typ", tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(Exception):
        sim.run_dc(tmp_path / "none.spice", TAP, "typ", tmp_path)


# ------------------------------------------------------------------------------ well ties


def _edge_gds(out: Path, drop: str | None = None) -> Path:
    """The edge cell from its generator; drop = "ntap" / "ptap" removes that tap's contact."""
    ly = edge.build()
    c = ly.top_cell()
    li = ly.find_layer(*tech.layer("Cont"))
    h = spec.load()["template"]["pitch_y"]
    for sh in list(c.shapes(li).each()):
        top = sh.bbox().center().y * ly.dbu > h / 2
        if (drop == "ntap" and top) or (drop == "ptap" and not top):
            c.shapes(li).erase(sh)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


@pytest.fixture(scope="module")
def context_runs(tmp_path_factory):
    out = {}
    for drop in (None, "ntap", "ptap"):
        d = tmp_path_factory.mktemp(f"ctx_{drop}")
        gds = _edge_gds(d / "omtile_edge.gds", drop)
        r = lvs.check_context(gds, CDL, d / "lvs", EDGE)
        db = d / "lvs" / "lvs" / f"omtile_edge_beside_{EDGE['context']}.lvsdb"
        out[drop] = (gds, r, db)
    return out


def test_clean_edge_passes_lvs_beside_a_tapless_plb_and_ties_its_wells(context_runs):
    gds, r, db = context_runs[None]
    assert r["verdict"] == "pass" and r["context_tap_contacts_removed"] > 0
    t = lvs.tie_check(db, gds, "omtile_edge", EDGE["ties"])
    assert t["verdict"] == "pass", t
    assert t["found"] == {"NWell": {"VDD": 1.0}, "substrate": ["VSS"]}


@pytest.mark.parametrize("drop,well,net", [("ntap", "NWell", "VDD"), ("ptap", "substrate", "VSS")])
def test_a_tap_without_its_contact_fails_lvs_and_the_tie_names_the_well(context_runs, drop, well, net):
    """One tap's only contact removed: the LVS beside the tapless PLB fails on that supply, and
    the tie check names the well and its net; the other well still passes."""
    gds, r, db = context_runs[drop]
    assert r["verdict"] == "fail"
    assert any(f"vs. '{net}'" in e for e in r["errors"]), r["errors"]
    t = lvs.tie_check(db, gds, "omtile_edge", EDGE["ties"])
    assert t["verdict"] == "fail" and len(t["problems"]) == 1
    assert t["problems"][0].startswith(f"{well}:") and net in t["problems"][0]


def test_tie_check_of_missing_or_garbled_input_fails(context_runs, tmp_path):
    gds, _r, db = context_runs[None]
    with pytest.raises(SignoffError):
        lvs.tie_check(tmp_path / "none.lvsdb", gds, "omtile_edge", EDGE["ties"])
    bad = tmp_path / "bad.lvsdb"
    bad.write_text("#%lvsdb-klayout\nJ(\n")
    with pytest.raises(SignoffError):
        lvs.tie_check(bad, gds, "omtile_edge", EDGE["ties"])
    for ties in ({}, {"PWell": "VSS"}):
        with pytest.raises(SignoffError):
            lvs.tie_check(db, gds, "omtile_edge", ties)
    with pytest.raises(SignoffError):
        lvs.tie_check(db, tmp_path / "none.gds", "omtile_edge", EDGE["ties"])


def test_lone_device_less_cell_does_not_match_in_the_kit_deck(context_runs, tmp_path):
    """Why the edge's LVS runs beside the PLB: the kit deck compares nothing for a cell without
    devices and reports a mismatch (its circuit is purged)."""
    gds, _r, _db = context_runs[None]
    r = lvs.check(gds, CDL, tmp_path / "lone", "omtile_edge")
    assert r["verdict"] == "fail" and not r["log_match"]


def test_schematic_devices_counts_the_subckt_devices():
    assert lvs.schematic_devices(CDL, "omtile_edge") == 0
    assert lvs.schematic_devices(ROOT / "cells" / "omtile_plb" / "omtile_plb.cdl", "omtile_plb") == 8


def test_edge_geometry_and_size():
    g = edge.geometry()
    t = spec.load()["template"]
    assert g["W"] == pytest.approx(0.96)
    assert round(g["W"] / t["track_grid"], 9) == round(g["W"] / t["track_grid"])
    # one track_grid narrower cannot hold the ntap contact NW.e + Cnt.c inside an NWell that ends
    # at the outer edge
    assert g["xc"] - tech.rule("Cnt.a") / 2 - tech.rule("Cnt.c") >= tech.rule("NW.e") - 1e-9
    assert g["xc"] - t["track_grid"] - tech.rule("Cnt.a") / 2 - tech.rule("Cnt.c") < tech.rule("NW.e")


def test_xor_of_the_edge_allows_no_gatpoly_only_when_asked(tmp_path):
    gds = _edge_gds(tmp_path / "omtile_edge.gds")
    with pytest.raises(xor.XorError):
        xor.compare(gds, "omtile_edge")
    assert xor.compare(gds, "omtile_edge", may_be_empty=("GatPoly",))["verdict"] == "pass"
    empty = kdb.Layout()
    empty.create_cell("omtile_edge")
    empty.write(str(tmp_path / "empty.gds"))
    with pytest.raises(xor.XorError):
        xor.compare(tmp_path / "empty.gds", "omtile_edge", may_be_empty=("GatPoly",))


# ------------------------------------------------------------------------------ flow and views


def test_steps_with_nothing_to_check_say_why():
    from omtile import flow
    na = {s: flow.not_applicable(s, EDGE) for s in flow.STEPS}
    assert {s for s, why in na.items() if why} == {"pinaccess", "char", "sta", "xcheck", "balance",
                                                    "compare", "chain"}
    assert "no signal pins" in na["pinaccess"] and "no arcs" in na["char"]
    # the PLB keeps its pin-access gate
    assert flow.not_applicable("pinaccess", spec.cell("omtile_plb")) is None


def test_views_of_a_cell_without_liberty(tmp_path):
    """liberty = false: no Liberty corners; a Liberty file committed for it, or a specify block in
    its model, is a problem; liberty = false with arcs is refused."""
    from omtile import flow
    f = flow.Flow(tmp_path / "b", "omtile_edge")
    assert f.liberty_corners() == []
    f.cell_dir = tmp_path / "cells"
    f.cell_dir.mkdir()
    (f.cell_dir / "omtile_edge.v").write_text((ROOT / "cells/omtile_edge/omtile_edge.v").read_text())
    assert f.no_liberty_problems() == {"liberty": [], "specify": []}
    (f.cell_dir / "omtile_edge_typ_1p20V_25C.lib").write_text("library (x) { }\n")
    (f.cell_dir / "omtile_edge.v").write_text("module omtile_edge ();\nspecify\nendspecify\nendmodule\n")
    p = f.no_liberty_problems()
    assert p["liberty"] == ["Liberty committed for a cell with liberty = false: omtile_edge_typ_1p20V_25C.lib"]
    assert p["specify"] and "specify block" in p["specify"][0]
    (f.cell_dir / "omtile_edge.v").unlink()
    assert f.no_liberty_problems()["specify"][0].startswith("model missing")
    f.p = {**EDGE, "arcs": [{"related": "A", "out": "Y"}]}
    with pytest.raises(SignoffError):
        f.liberty_corners()


def test_edge_lef_is_regenerated_and_checked(tmp_path):
    from omtile.signoff import views
    gds = _edge_gds(tmp_path / "omtile_edge.gds")
    lef = ROOT / "cells" / "omtile_edge" / "omtile_edge.lef"
    assert views.check_lef(lef, gds, CDL) == []
    m = views.parse_lef(lef)["macros"]["omtile_edge"]
    assert m["class"] == "ENDCAP_PRE" and m["site"] is None and m["size"] == (0.96, 3.36)
    assert m["obs"] == []                      # Metal2 and above left free
    bad = tmp_path / "bad.lef"
    bad.write_text(lef.read_text().replace("SIZE 0.960 BY 3.360", "SIZE 1.000 BY 3.360"))
    probs = views.check_lef(bad, gds, CDL)
    assert any(p.startswith("size: MACRO omtile_edge SIZE 1 x 3.36") for p in probs), probs
    with pytest.raises(views.ViewError):
        views.check_lef(tmp_path / "none.lef", gds, CDL)


@pytest.mark.parametrize("w,h,ok", [(960, 3360, True), (480, 3360, True), (1000, 3360, False),
                                    (960, 3780, False), (0, 3360, False)])
def test_edge_size_rule(w, h, ok):
    """Every row cell (the edge cell and the CORE cells alike) is pitch_y tall and a multiple of
    track_grid (the width of SITE omtile_site) wide."""
    from omtile.signoff import views
    assert (views.size_problem("omtile_edge", w, h, 0.001) is None) is ok
    assert (views.size_problem("omtile_plb", w, h, 0.001) is None) is ok
    assert views.size_problem("omtile_plb", 4320, 3360, 0.001) is None


@pytest.mark.parametrize("patched", [False, True])
def test_flow_sim_step_runs_the_edge_dc_test(tmp_path, patched):
    """`flow gds lvs pex sim --cell omtile_edge` on a copy of the tree: clean, the DC test passes
    at every corner with the ties found; with the ntap's only contact removed (the planted LVS
    fault's patch), the sim step fails and names the NWell and VDD."""
    import subprocess
    import sys
    from conftest import KIT
    tree = tmp_path / "tree"
    for d in ("src", "cells", "spec"):
        shutil.copytree(ROOT / d, tree / d, ignore=shutil.ignore_patterns("__pycache__"))
    if patched:
        p = subprocess.run(["patch", "-p1", "-F0", "--batch", "-d", str(tree), "-i",
                            str(ROOT / "tests/faults/omtile_edge/lvs_only_contact.patch")], capture_output=True, text=True)
        assert p.returncode == 0, p.stdout + p.stderr
    b = tree / "build"
    env = dict(__import__("os").environ, PYTHONPATH=str(tree / "src"), PDK=KIT)
    p = subprocess.run([sys.executable, "-m", "omtile.flow", "gds", "lvs", "pex", "sim", "--cell", "omtile_edge",
                        "--build", str(b)], cwd=tree, env=env, capture_output=True, text=True,
                       timeout=spec.load()["timeouts"]["flow_s"])
    r = json.loads((b / "results" / "omtile_edge" / "sim.json").read_text())
    assert r["check"] == "dc" and set(r["corners"]) == set(spec.corners())
    if not patched:
        assert r["verdict"] == "pass", r.get("error", r.get("problems"))
        assert r["ties"]["found"] == {"NWell": {"VDD": 1.0}, "substrate": ["VSS"]}
        assert all(abs(x["i_na"]) <= EDGE["dc"][0]["max_supply_na"] for c in r["corners"].values()
                   for x in c["supply"])
        assert p.returncode == 0
    else:
        assert r["verdict"] == "fail", r.get("error")
        assert any(x.startswith("NWell: 0.0 % of its area on net VDD") for x in r["problems"]), r["problems"]
        assert p.returncode == 1
