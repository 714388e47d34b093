"""The LEF block view of an array macro (arrays.macro_lef) and the pin-access gate of its signal
pins (signoff.pinaccess block runs), both run by `make array` once DRC and LVS pass.

The damaged LEFs are copies written by these tests: an output pin moved one pitch off its shape
into free space (OpenROAD's router still reaches it there: the LEF check names it), an input pin
moved onto its neighbour's line (both name it), one pin shrunk to a 0.1 um square inside its
shape (the router finds no access point: the gate names it, the other pins pass)."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from conftest import ROOT, array_case
from omtile import spec
from omtile.arrays import macro_lef
from omtile.arrays import via_array as va
from omtile.signoff import pinaccess, views
from omtile.signoff.kit import SignoffError

import tomllib

CASE = {c["id"]: c for c in tomllib.loads((ROOT / "tests/cases/mapping/cases.toml").read_text())["case"]}["parity5"]


@pytest.fixture(scope="module")
def p5(arrays_build) -> dict:
    """parity5 drawn and signed off (DRC, LVS, LEF, pin access) once a session (conftest
    arrays_build: python -m omtile.arrays.report)."""
    c = array_case(arrays_build, "parity5")
    out, r = c["out"], c["res"]
    return {"res": r, "out": out, "gds": out / "parity5_array.gds", "lef": out / "parity5_array.lef",
            "ports": r["ports"]}


def _pin_rects(lef_text: str, pin: str) -> list[int]:
    """Line indexes of the RECT lines of one PIN."""
    lines, inside, out = lef_text.splitlines(), False, []
    for i, ln in enumerate(lines):
        s = ln.strip()
        if s == f"PIN {pin}":
            inside = True
        elif s == f"END {pin}":
            inside = False
        elif inside and s.startswith("RECT"):
            out.append(i)
    return out


def _edit_pin(lef: Path, pin: str, out: Path, f) -> Path:
    """A copy of lef with f(x0, y0, x1, y1) -> rect or None (dropped) applied to each RECT of pin."""
    lines = lef.read_text().splitlines()
    for i in _pin_rects(lef.read_text(), pin):
        x0, y0, x1, y1 = map(float, lines[i].split()[1:5])
        r = f(x0, y0, x1, y1)
        lines[i] = "" if r is None else lines[i][: lines[i].index("RECT")] + "RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*r)
    out.write_text("\n".join(ln for ln in lines if ln) + "\n")
    return out


# ---- the array run writes the LEF; it reads back; its pins route ---------------------------------

def test_array_run_writes_the_lef_and_every_signal_pin_routes(p5):
    r = p5["res"]
    assert r["verdict"] == "pass" and not r["causes"], r["causes"]
    mc = r["macro"]
    assert mc["verdict"] == "pass" and mc["lef_problems"] == [] and mc["failed_pins"] == []
    assert Path(mc["lef"]) == p5["lef"] and p5["lef"].is_file()
    pa = mc["pin_access"]
    sig = macro_lef.signal_pins(p5["ports"])
    assert [x["pin"] for x in pa["pins"]] == sig + [pinaccess.ALL]
    assert all(x["verdict"] == "pass" and x["violations"] == 0 for x in pa["pins"])
    stored = json.loads((p5["out"] / "parity5_array.json").read_text())
    assert stored["ports"] == p5["ports"] and stored["macro"]["verdict"] == "pass"


def test_openroad_reads_the_lef_without_an_error_or_warning(p5):
    """views.parse_lef: odb.read_lef of the kit's tech LEF then this LEF (any [ERROR / [WARNING
    raises) and KLayout's LEF reader; class, size and each pin's DIRECTION / USE by role."""
    lef = views.parse_lef(p5["lef"])
    m = lef["macros"]["parity5_array"]
    lo = p5["res"]["layout"]
    assert m["class"] == "BLOCK" and m["site"] is None and tuple(m["origin"]) == (0.0, 0.0)
    assert m["size"] == pytest.approx((lo["width_um"], lo["height_um"]))
    rl = macro_lef.roles(p5["ports"])
    assert sorted(m["pins"]) == sorted(rl)
    for name, (_role, d, use) in rl.items():
        assert (m["pins"][name]["direction"], m["pins"][name]["use"]) == (d, use), name
        assert m["pins"][name]["rects"], name
    assert {layer for layer, *_ in m["obs"]} >= {"Metal1", "Metal2", "Metal3", "Metal4"}


def test_lef_roles_of_the_ports():
    ports = {"inputs": {"a": ["a"]}, "phase": ["EV"], "constants": {"c1": 1}, "outputs": ["f", "f_bar"],
             "supplies": {"VDD": ["VDD"], "VSS": ["VSS"]}}
    rl = macro_lef.roles(ports)
    assert list(rl) == ["a", "EV", "c1", "f", "f_bar", "VDD", "VSS"]
    assert rl["a"][1:] == ("INPUT", "SIGNAL") and rl["f_bar"][1:] == ("OUTPUT", "SIGNAL")
    assert rl["EV"][1:] == ("INPUT", spec.load()["macro_views"]["phase_use"])
    assert rl["VDD"][1:] == ("INOUT", "POWER") and rl["VSS"][1:] == ("INOUT", "GROUND")
    assert macro_lef.signal_pins(ports) == ["a", "EV", "c1", "f", "f_bar"]
    with pytest.raises(views.ViewError, match="two roles"):
        macro_lef.roles(dict(ports, outputs=["a"]))
    with pytest.raises(views.ViewError, match="no top-level ports"):
        macro_lef.roles({})


def test_antenna_gate_area_of_each_input_is_its_drivers(p5):
    """Each input pin's ANTENNAGATEAREA is the sum of the X gate areas of the drivers it feeds, and
    EV's the sum of their EV gate areas, read from the drivers' committed LEFs (the leaf cells'
    own views), one driver per pair of each row (the run's row plans)."""
    drv = spec.load()["drivers"]
    leaf = {}
    for kind in ("select", "data"):
        c = drv[kind]
        leaf[kind] = views.parse_lef(ROOT / "cells" / c / f"{c}.lef")["macros"][c]["pins"]
    arch_drivers = spec.load()["array"]["drivers"]
    order = CASE["order"].split(",")
    want_x = {}
    want_ev = 0.0
    for rp in p5["res"]["layout"]["row_plans"]:
        for q in rp["pairs"]:
            kind = arch_drivers[va.pair_role(q)]
            want_ev += leaf[kind][drv["phase"]]["antenna_gate"]
            if q.startswith("in"):
                x = order[int(q[2:])]
                want_x[x] = want_x.get(x, 0.0) + leaf[kind][drv["input"]]["antenna_gate"]
    m = views.parse_lef(p5["lef"])["macros"]["parity5_array"]["pins"]
    for x, labels in p5["ports"]["inputs"].items():
        assert sum(m[lab]["antenna_gate"] for lab in labels) == pytest.approx(want_x[x], abs=1e-6), x
    assert sum(m[lab]["antenna_gate"] for lab in p5["ports"]["phase"]) == pytest.approx(want_ev, abs=1e-6)
    for o in p5["ports"]["outputs"]:
        assert m[o]["antenna_diff"] > 0 and m[o]["antenna_gate"] == 0, o


# ---- the LEF check: a second write, each PIN on the drawn metal of its net ----------------------

def test_lef_equals_a_second_write_and_its_pins_lie_on_their_metal(p5):
    assert macro_lef.check(p5["lef"], p5["gds"], p5["ports"]) == []
    assert macro_lef.lef_text(p5["gds"], p5["ports"]) == p5["lef"].read_text()


def test_lef_that_differs_from_a_second_write_fails(p5, tmp_path):
    text = p5["lef"].read_text()
    lo = p5["res"]["layout"]
    old = f"SIZE {lo['width_um']:.3f} BY {lo['height_um']:.3f} ;"
    assert old in text
    bad = tmp_path / "parity5_array.lef"
    bad.write_text(text.replace(old, f"SIZE {lo['width_um'] + 0.48:.3f} BY {lo['height_um']:.3f} ;"))
    probs = macro_lef.check(bad, p5["gds"], p5["ports"])
    assert len(probs) == 1 and probs[0].startswith("diff:") and "SIZE" in probs[0], probs


def test_pin_moved_off_its_shape_fails_naming_the_pin(p5, tmp_path):
    """The output pin moved one Metal4 pitch (template m2_pitch) sideways, into free space:
    OpenROAD's router still reaches it there (measured: every run passes), so the gate's LEF
    check is what names it; no other pin is named."""
    pin = p5["ports"]["outputs"][0]
    dx = spec.load()["template"]["m2_pitch"]
    bad = _edit_pin(p5["lef"], pin, tmp_path / "parity5_array.lef", lambda a, b, c, d: (a + dx, b, c + dx, d))
    r = macro_lef.gate(bad, p5["gds"], p5["ports"], tmp_path / "pinaccess")
    assert r["verdict"] == "fail" and r["failed_pins"] == [pin], r["causes"]
    assert any(c.startswith(f"LEF: pin {pin}: Metal4 RECT ") and "is not on drawn Metal4" in c for c in r["causes"])
    assert r["pin_access"]["verdict"] == "pass"


def test_pin_moved_onto_its_neighbour_fails_naming_the_pin(p5, tmp_path):
    """The first input's pin moved one pitch onto the next input's line: the LEF check names it
    (the metal there carries the other label) and the router finds no access point for it."""
    a, b = list(p5["ports"]["inputs"])[:2]
    dx = spec.load()["template"]["m2_pitch"]
    bad = _edit_pin(p5["lef"], a, tmp_path / "parity5_array.lef", lambda x0, y0, x1, y1: (x0 + dx, y0, x1 + dx, y1))
    r = macro_lef.gate(bad, p5["gds"], p5["ports"], tmp_path / "pinaccess")
    assert r["verdict"] == "fail" and r["failed_pins"][0] == a, r["causes"]
    assert any(c.startswith(f"LEF: pin {a}: Metal2 RECT ") and f"labelled ['{b}'], not {a}" in c for c in r["causes"])
    assert f"pin {a}: [ERROR DRT-0073] No access point for u1/{a} (parity5_array)." in r["pin_access"]["problems"]


def test_one_pin_without_access_fails_alone(p5, tmp_path):
    """One input pin shrunk to a 0.1 um square inside its own shape: the router finds no access
    point (DRT-0073) for it; every other single-pin run passes; the all-pins run fails with it."""
    pin = macro_lef.signal_pins(p5["ports"])[0]
    first = []

    def shrink(x0, y0, x1, y1):
        if first:
            return None
        first.append(1)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        return cx - 0.05, cy - 0.05, cx + 0.05, cy + 0.05
    bad = _edit_pin(p5["lef"], pin, tmp_path / "parity5_array.lef", shrink)
    r = pinaccess.check_block("parity5_array", bad, macro_lef.signal_pins(p5["ports"]), tmp_path / "run")
    assert r["verdict"] == "fail" and r["failed_pins"] == [pin, pinaccess.ALL], r["problems"]
    assert f"pin {pin}: [ERROR DRT-0073] No access point for u1/{pin} (parity5_array)." in r["problems"]


# ---- what cannot run fails -----------------------------------------------------------------------

def test_missing_lef_fails(p5, tmp_path):
    with pytest.raises(SignoffError, match="macro LEF missing"):
        pinaccess.check_block("parity5_array", tmp_path / "none.lef", ["a"], tmp_path / "run")
    with pytest.raises(views.ViewError, match="file not found"):
        macro_lef.check(tmp_path / "none.lef", p5["gds"], p5["ports"])
    r = macro_lef.gate(tmp_path / "none.lef", p5["gds"], p5["ports"], tmp_path / "run")
    assert r["verdict"] == "fail" and "cannot run" in r["causes"][0]


def test_gds_without_pin_shapes_fails(p5, tmp_path):
    import klayout.db as kdb
    from omtile import tech
    ly = kdb.Layout()
    ly.read(str(p5["gds"]))
    top = ly.top_cell()
    for m in views.METALS:
        li = ly.find_layer(*tech.layer(m + ".pin"))
        if li is not None:
            top.shapes(li).clear()
    gds = tmp_path / "parity5_array.gds"
    ly.write(str(gds))
    with pytest.raises(views.ViewError, match="have no <Metal>.pin shape"):
        macro_lef.lef_text(gds, p5["ports"])
    r = macro_lef.signoff(gds, p5["ports"], tmp_path)
    assert r["verdict"] == "fail" and r["pin_access"] is None and "have no <Metal>.pin shape" in r["causes"][0]
    assert r["causes"][0].startswith("LEF: cannot write:")


def test_garbled_lef_fails_every_pin(p5, tmp_path):
    text = p5["lef"].read_text()
    cut = tmp_path / "parity5_array.lef"
    cut.write_text(text[: text.index("  OBS")])
    pins = macro_lef.signal_pins(p5["ports"])
    r = pinaccess.check_block("parity5_array", cut, pins, tmp_path / "run", [pins[0]])
    assert r["verdict"] == "fail" and r["failed_pins"] == [pins[0]], r


def test_timeout_and_garbled_output_fail_naming_the_pin(tmp_path, monkeypatch):
    lef = tmp_path / "m.lef"
    lef.write_text("MACRO m\n  CLASS BLOCK ;\n  SIZE 10 BY 10 ;\nEND m\n")
    monkeypatch.setattr(pinaccess, "need_tool", lambda name: name)

    def timeout(cmd, cwd=None, log=None, timeout=None, env=None):
        raise SignoffError(f"time-out after {timeout} s: {' '.join(cmd)}")
    monkeypatch.setattr(pinaccess, "run", timeout)
    r = pinaccess.check_block("m", lef, ["a", "b"], tmp_path / "run")
    assert r["verdict"] == "fail" and r["failed_pins"] == ["a", "b", pinaccess.ALL]
    assert r["problems"][0].startswith("pin a: time-out after")

    def garbled(cmd, cwd=None, log=None, timeout=None, env=None):
        log.write_text("Number of viol@tions = ?\n" + pinaccess.DONE[:5] + "\n")
        return 0, 0.1
    monkeypatch.setattr(pinaccess, "run", garbled)
    r = pinaccess.check_block("m", lef, ["a", "b"], tmp_path / "run")
    assert r["failed_pins"] == ["a", "b", pinaccess.ALL]
    assert "pin b: OpenROAD did not finish the detailed route" in r["problems"]

    def crashed(cmd, cwd=None, log=None, timeout=None, env=None):
        log.write_text(f"[INFO DRT-0199]   Number of violations = 0.\n{pinaccess.DONE}\n")
        return 139, 0.1
    monkeypatch.setattr(pinaccess, "run", crashed)
    r = pinaccess.check_block("m", lef, ["a"], tmp_path / "run", ["a"])
    assert r["failed_pins"] == ["a"] and r["problems"] == ["pin a: openroad exit code 139"]


def test_block_script_takes_the_spec_setup(tmp_path):
    mv = spec.load()["macro_views"]
    mg = float(mv["pin_access_margin"])
    lo, hi = mv["pin_access_layers"]
    for w, h in ((24.96, 16.8), (16.8, 24.96)):
        lef = tmp_path / "m.lef"
        lef.write_text(f"MACRO m\n  CLASS BLOCK ;\n  SIZE {w} BY {h} ;\nEND m\n")
        v, tcl = pinaccess.block_script("m", pinaccess.ALL, lef, ["a", "EV"])
        assert f"-die_area {{0 0 {w + 2 * mg:.3f} {h + 2 * mg:.3f}}}" in tcl
        assert f"place_inst -name u1 -origin {{{mg:.3f} {mg:.3f}}} -orient R0 -status FIRM" in tcl
        assert f"set_routing_layers -signal {lo}-{hi}" in tcl
        for step in ("pin_access", "global_route", "detailed_route", spec.load()["kit"]["tech_lef"]):
            assert step in tcl
        assert ".a(p0), .EV(p1)" in v
        v, _ = pinaccess.block_script("m", "EV", lef, ["a", "EV"])
        assert ".EV(p0)" in v and ".a(" not in v


def test_size_is_the_top_prboundary_when_drawn(p5, tmp_path):
    """SIZE: the top's own prBoundary if it draws one, else the placed cells' prBoundary box."""
    import klayout.db as kdb
    from omtile import tech
    lo = p5["res"]["layout"]
    text = p5["lef"].read_text()
    assert f"SIZE {lo['width_um']:.3f} BY {lo['height_um']:.3f} ;" in text
    ly = kdb.Layout()
    ly.read(str(p5["gds"]))
    top = ly.top_cell()
    w, h = int(round(lo["width_um"] / ly.dbu)) + 480, int(round(lo["height_um"] / ly.dbu)) + 420
    top.shapes(ly.layer(*tech.layer("prBoundary.boundary"))).insert(kdb.Box(0, 0, w, h))
    gds = tmp_path / "parity5_array.gds"
    ly.write(str(gds))
    t2 = macro_lef.lef_text(gds, p5["ports"])
    assert f"SIZE {w * ly.dbu:.3f} BY {h * ly.dbu:.3f} ;" in t2 and "the top cell's prBoundary" in t2
    assert re.sub(r"SIZE .*;|#.*", "", t2) == re.sub(r"SIZE .*;|#.*", "", text)


def test_block_run_violation_limit_on_both_sides(tmp_path, monkeypatch):
    """A block pin's run at limits.pin_access_violations passes, one past it fails naming the pin."""
    limit = spec.limits()["pin_access_violations"]
    lef = tmp_path / "m.lef"
    lef.write_text("MACRO m\n  CLASS BLOCK ;\n  SIZE 10 BY 10 ;\nEND m\n")
    monkeypatch.setattr(pinaccess, "need_tool", lambda name: name)
    for n, verdict in ((limit, "pass"), (limit + 1, "fail")):
        def fake(cmd, cwd=None, log=None, timeout=None, env=None, n=n):
            log.write_text(f"[INFO DRT-0199]   Number of violations = {n}.\n{pinaccess.DONE}\n")
            return 0, 0.1
        monkeypatch.setattr(pinaccess, "run", fake)
        r = pinaccess.check_block("m", lef, ["a"], tmp_path / "run", ["a"])
        assert r["verdict"] == verdict and r["pins"][0]["violations"] == n
        if verdict == "fail":
            assert r["failed_pins"] == ["a"] and r["problems"] == [f"pin a: {n} routing violations > {limit}"]
