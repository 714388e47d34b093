"""LVS gate: verdict from the kit log and the .lvsdb (run_lvs.py exits 0 on a mismatch)."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from conftest import CELL, result, work
from omtile.signoff import lvs
from omtile.signoff.kit import SignoffError

TOP = CELL


def real_run(signoff_build: Path, tmp_path: Path) -> Path:
    d = tmp_path / "lvs"
    shutil.copytree(work(signoff_build) / "lvs" / "cell", d)
    return d


def test_plb_and_positional_array_match(signoff_build):
    r = result(signoff_build, "lvs")
    assert r["verdict"] == "pass"
    assert r["cell"]["verdict"] == "pass"
    assert r["array_4x4_positional"]["verdict"] == "pass"


def test_real_run_reads_as_pass(signoff_build, tmp_path):
    assert lvs.read_verdict(real_run(signoff_build, tmp_path), TOP)["verdict"] == "pass"


def test_mismatch_line_fails(signoff_build, tmp_path):
    d = real_run(signoff_build, tmp_path)
    log = d / f"{TOP}.log"
    log.write_text(log.read_text().replace(lvs.MATCH, "ERROR : " + lvs.NOMATCH))
    assert lvs.read_verdict(d, TOP)["verdict"] == "fail"


def test_error_entry_in_lvsdb_fails_even_with_a_match_line(signoff_build, tmp_path):
    d = real_run(signoff_build, tmp_path)
    db = d / f"{TOP}.lvsdb"
    t = db.read_text()
    i = t.rindex(")")
    db.write_text(t[:i] + " M(E B('Port mismatch \\'A\\' vs. \\'B\\''))\n)")
    r = lvs.read_verdict(d, TOP)
    assert r["verdict"] == "fail" and "Port mismatch 'A' vs. 'B'" in r["errors"]


def test_log_without_verdict_fails(signoff_build, tmp_path):
    d = real_run(signoff_build, tmp_path)
    log = d / f"{TOP}.log"
    log.write_text("\n".join(ln for ln in log.read_text().splitlines() if "match" not in ln.lower()))
    with pytest.raises(SignoffError):
        lvs.read_verdict(d, TOP)


def test_truncated_lvsdb_fails(signoff_build, tmp_path):
    d = real_run(signoff_build, tmp_path)
    db = d / f"{TOP}.lvsdb"
    db.write_text(db.read_text()[: len(db.read_text()) // 2])
    with pytest.raises(SignoffError):
        lvs.read_verdict(d, TOP)


def test_missing_lvsdb_fails(signoff_build, tmp_path):
    d = real_run(signoff_build, tmp_path)
    (d / f"{TOP}.lvsdb").unlink()
    with pytest.raises(SignoffError):
        lvs.read_verdict(d, TOP)


def test_missing_log_fails(signoff_build, tmp_path):
    d = real_run(signoff_build, tmp_path)
    (d / f"{TOP}.log").unlink()
    with pytest.raises(SignoffError):
        lvs.read_verdict(d, TOP)


def test_missing_schematic_fails(signoff_build, tmp_path):
    with pytest.raises(SignoffError):
        lvs.check(work(signoff_build) / "gds" / f"{CELL}.gds", tmp_path / "none.cdl", tmp_path / "r", TOP)


def test_step_fails_when_only_one_check_fails(monkeypatch, tmp_path, signoff_build):
    from omtile import flow
    b = tmp_path / "b"
    shutil.copytree(work(signoff_build) / "gds", work(b) / "gds")
    for bad in ("cell", "array"):
        monkeypatch.setattr(lvs, "check", lambda *a, bad=bad, **k: {"verdict": "fail" if bad == "cell" else "pass"})
        monkeypatch.setattr(lvs, "check_positional", lambda *a, bad=bad, **k: {"verdict": "fail" if bad == "array" else "pass"})
        assert flow.Flow(b, CELL).step_lvs()["verdict"] == "fail"


def test_width_just_inside_passes_and_one_step_past_fails(signoff_build, tmp_path):
    """The deck compares W exactly: 0.30 -> 0.3000001 um still matches (number formatting), one
    grid step (0.305 um) does not."""
    cdl = (lvs.spec.ROOT / "cells" / CELL / f"{CELL}.cdl").read_text()
    line = "MM1 O Sbar A VSS sg13_lv_nmos m=1 w=0.30u"
    assert line in cdl
    gds = work(signoff_build) / "gds" / f"{CELL}.gds"
    for w, want in (("0.3000001u", "pass"), ("0.305u", "fail")):
        f = tmp_path / f"w_{w}.cdl"
        f.write_text(cdl.replace(line, line.replace("w=0.30u", f"w={w}")))
        assert lvs.check(gds, f, tmp_path / f"run_{w}", TOP)["verdict"] == want, w
