"""The pin-access gate: OpenROAD's router reaches every signal pin of the cell.

The judged OpenROAD outputs in tests/cases/pinaccess were written by this gate's own runs: a pass
of pin S, and a run of a copy whose S strap was drawn M1.a tall (DRT-0073); the file paths in
them are written as $PDK_ROOT/... and build/... (the judge reads no path).
"""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from conftest import CELL, ROOT, result, work
from omtile import spec
from omtile.signoff import pinaccess
from omtile.signoff.kit import SignoffError

CASES = ROOT / "tests" / "cases" / "pinaccess"
PASS = (CASES / "S_pass.out").read_text()
NO_ACCESS = (CASES / "S_no_access.out").read_text()


def test_every_signal_pin_of_every_cell_routes(signoff_build):
    r = result(signoff_build, "pinaccess")
    assert r["verdict"] == "pass", r["problems"]
    pins = [p["pin"] for p in r["pins"]]
    assert pins == pinaccess.signal_pins(r["cell"]) + [pinaccess.ALL]
    assert len(pins) == 9
    for p in r["pins"]:
        assert p["verdict"] == "pass" and p["violations"] == 0, p


def test_signal_pins_come_from_the_cell_table():
    c = spec.cell(CELL)
    assert pinaccess.signal_pins(CELL) == [p for p in c["ports"] if p not in ("VDD", "VSS")]


def test_a_clean_run_passes():
    assert pinaccess.judge("S", PASS)["verdict"] == "pass"


def test_no_access_point_fails_naming_the_pin():
    r = pinaccess.judge("S", NO_ACCESS)
    assert r["verdict"] == "fail"
    assert f"pin S: [ERROR DRT-0073] No access point for u1/S ({CELL})." in r["problems"]


def test_one_violation_past_the_limit_fails():
    limit = spec.limits()["pin_access_violations"]
    text = PASS.replace(f"Number of violations = {0}.", f"Number of violations = {limit + 1}.")
    assert text != PASS
    r = pinaccess.judge("S", text)
    assert r["verdict"] == "fail" and r["violations"] == limit + 1
    assert any(f"{limit + 1} routing violations" in p for p in r["problems"])


def test_violations_cleared_by_a_later_iteration_pass():
    # the first iterations may report violations that later ones clear: the last count is judged
    text = PASS.replace("[INFO DRT-0199]   Number of violations = 0.",
                        "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.")
    assert pinaccess.judge("S", text)["verdict"] == "pass"
    # and the reverse order fails
    text = PASS.replace("[INFO DRT-0199]   Number of violations = 0.",
                        "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 3.")
    assert pinaccess.judge("S", text)["verdict"] == "fail"


@pytest.mark.parametrize("cut", ["marker", "count", "all"])
def test_a_run_cut_short_fails(cut):
    if cut == "marker":
        text = PASS.replace(pinaccess.DONE, "")
    elif cut == "count":
        text = "\n".join(ln for ln in PASS.splitlines() if "Number of violations" not in ln)
    else:
        text = ""
    r = pinaccess.judge("S", text)
    assert r["verdict"] == "fail" and r["problems"]


def test_missing_lef_fails(tmp_path):
    with pytest.raises(SignoffError, match="cell LEF missing"):
        pinaccess.check(CELL, tmp_path / "none.lef", tmp_path / "run")


def test_missing_openroad_fails(tmp_path, monkeypatch, signoff_build):
    monkeypatch.setenv("PATH", str(tmp_path))
    lef = work(signoff_build) / "pinaccess" / f"{CELL}.lef"
    with pytest.raises(SignoffError, match="openroad"):
        pinaccess.check_pin(CELL, "S", lef, tmp_path / "run")


def test_lef_without_site_fails(tmp_path, signoff_build):
    lef = tmp_path / "x.lef"
    text = (work(signoff_build) / "pinaccess" / f"{CELL}.lef").read_text()
    lef.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("SITE")))
    with pytest.raises(SignoffError, match="no SITE"):
        pinaccess.site_of(lef)


def test_script_takes_the_spec_setup(signoff_build):
    s = spec.load()
    lef = work(signoff_build) / "pinaccess" / f"{CELL}.lef"
    v, tcl = pinaccess.script(CELL, "A", lef, "omtile_site")
    lo, hi = s["signoff"]["pin_access_layers"]
    assert f"set_routing_layers -signal {lo}-{hi}" in tcl
    assert s["kit"]["tech_lef"] in tcl and "pin_access" in tcl and "detailed_route" in tcl
    mx, my = s["signoff"]["pin_access_margin"]
    W, H = s["template"]["pitch_x"], s["template"]["pitch_y"]
    assert f"-origin {{{W * mx:.3f} {H * my:.3f}}}" in tcl
    assert ".A(p0)" in v and "Abar" not in v
    v, _ = pinaccess.script(CELL, pinaccess.ALL, lef, "omtile_site")
    for k, p in enumerate(pinaccess.signal_pins(CELL)):
        assert f".{p}(p{k})" in v


def test_one_shrunk_pin_fails_alone(tmp_path):
    """The planted fault (S strap back to 0.16 um) on a copy: S fails, every other single pin
    passes, and the all-pins run fails with S."""
    import shutil
    import subprocess
    from conftest import run_flow
    tree = tmp_path / "tree"
    for d in ("src", "cells", "spec"):
        shutil.copytree(ROOT / d, tree / d, ignore=shutil.ignore_patterns("__pycache__"))
    p = subprocess.run(["patch", "-p1", "-F0", "--batch", "--forward", "-d", str(tree), "-i",
                        str(ROOT / "tests" / "faults" / CELL / "pinaccess_s_shrunk.patch")], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    run_flow(["gds", "pinaccess"], tree / "build", root=tree)
    r = result(tree / "build", "pinaccess")
    assert r["verdict"] == "fail"
    by = {x["pin"]: x for x in r["pins"]}
    assert r["failed_pins"] == ["S", pinaccess.ALL]
    assert all(by[q]["verdict"] == "pass" for q in pinaccess.signal_pins(CELL) if q != "S")
    assert any("No access point for u1/S" in q for q in by[pinaccess.ALL]["problems"])


def test_garbled_lef_fails_the_pin(tmp_path, signoff_build):
    """A LEF cut off in the middle of the macro: OpenROAD cannot read it, and the pin fails."""
    text = (work(signoff_build) / "pinaccess" / "omtile_plb.lef").read_text()
    lef = tmp_path / "cut.lef"
    lef.write_text(text[: text.index("PIN S")])
    r = pinaccess.check_pin(CELL, "S", lef, tmp_path / "run")
    assert r["verdict"] == "fail" and r["problems"], r


def test_timeout_comes_from_the_spec(tmp_path, monkeypatch):
    """Each OpenROAD run gets spec timeouts.openroad_s (a safety net); a time-out fails the pin
    run (SignoffError from kit.run), never a pass."""
    monkeypatch.setitem(spec.load()["timeouts"], "openroad_s", 4321)
    seen = {}

    class _Stop(Exception):
        pass

    def fake_run(cmd, cwd=None, log=None, timeout=None, env=None):
        seen["timeout"] = timeout
        raise _Stop
    monkeypatch.setattr(pinaccess, "run", fake_run)
    monkeypatch.setattr(pinaccess, "need_tool", lambda name: name)
    monkeypatch.setattr(pinaccess, "tech_lef", lambda: tmp_path / "tech.lef")
    lef = tmp_path / "cell.lef"
    lef.write_text(f"SITE omtile_site\nEND omtile_site\nMACRO {CELL}\n  SIZE 4.32 BY 3.36 ;\nEND {CELL}\n")
    with pytest.raises(_Stop):
        pinaccess.check_pin(CELL, pinaccess.signal_pins(CELL)[0], lef, tmp_path / "run")
    assert seen["timeout"] == 4321
    assert "tool_timeout_s" not in spec.load()["signoff"]


def test_die_tile_is_the_macro_size(tmp_path):
    """The die is built from the cell's own MACRO SIZE (a driver is wider than the PLB's tile);
    a LEF without the MACRO or its SIZE fails, naming it; the wider and the narrower of two sizes
    each give their own origin."""
    s = spec.load()
    mx, my = s["signoff"]["pin_access_margin"]
    H = s["template"]["pitch_y"]
    for w in (6.72, 4.32):
        lef = tmp_path / f"c{w}.lef"
        lef.write_text(f"MACRO {CELL}\n  CLASS CORE ;\n  SIZE {w} BY {H} ;\nEND {CELL}\n")
        assert pinaccess.macro_size(lef, CELL) == (w, H)
        _v, tcl = pinaccess.script(CELL, "A", lef, "omtile_site")
        assert f"-origin {{{w * mx:.3f} {H * my:.3f}}}" in tcl
    lef = tmp_path / "nosize.lef"
    lef.write_text(f"MACRO {CELL}\n  CLASS CORE ;\nEND {CELL}\n")
    with pytest.raises(SignoffError, match="has no SIZE"):
        pinaccess.macro_size(lef, CELL)
    lef.write_text("MACRO other\n  SIZE 1 BY 1 ;\nEND other\n")
    with pytest.raises(SignoffError, match=f"no MACRO {CELL}"):
        pinaccess.macro_size(lef, CELL)
