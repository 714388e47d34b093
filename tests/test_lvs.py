"""LVS gate: verdict from the kit log and the .lvsdb (run_lvs.py exits 0 on a mismatch)."""
from __future__ import annotations

import concurrent.futures as cf
import re
import shutil
from pathlib import Path

import klayout.db as kdb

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


def _device_lines(cdl: str) -> dict[str, str]:
    """The first NMOS and the first PMOS device line of the schematic (kit device names)."""
    kit = lvs.spec.load()["kit"]
    out = {}
    for kind in ("nmos", "pmos"):
        out[kind] = next(ln for ln in cdl.splitlines()
                         if ln.upper().startswith("M") and f" {kit[kind]} " in f" {ln} ")
    return out


def _with(line: str, param: str, value_um: float) -> str:
    """The device line with W or L set to value_um (written in um, 7 decimals)."""
    new, n = re.subn(rf"\b{param}=[0-9.]+u", f"{param}={value_um:.7f}u", line)
    assert n == 1, (line, param)
    return new


def test_wl_just_inside_passes_and_just_past_fails_on_both_sides(signoff_build, tmp_path):
    """The kit deck compares W and L with the spec's limits.lvs_wl_tolerance (0: exactly).
    For one NMOS and one PMOS device, W and L, below and above: a value at the tolerance
    (plus a 1e-7 um formatting difference, below the layout's database unit) matches; one
    database unit past the tolerance does not. The spec's key is read here: removing it fails
    this test."""
    tol = lvs.spec.limits()["lvs_wl_tolerance"]
    gds = work(signoff_build) / "gds" / f"{TOP}.gds"
    ly = kdb.Layout()
    ly.read(str(gds))
    dbu = ly.dbu
    cdl_path = lvs.spec.ROOT / "cells" / TOP / f"{TOP}.cdl"
    cdl = cdl_path.read_text()
    cases = []
    for kind, line in _device_lines(cdl).items():
        for param in ("w", "l"):
            nom = float(re.search(rf"\b{param}=([0-9.]+)u", line).group(1))
            for sign in (-1, +1):
                edge = nom * (1 + sign * tol)
                for where, v, want in (("inside", edge - sign * 1e-7, "pass"),
                                       ("past", edge + sign * dbu, "fail")):
                    name = f"{kind}_{param}_{'below' if sign < 0 else 'above'}_{where}"
                    f = tmp_path / f"{name}.cdl"
                    f.write_text(cdl.replace(line, _with(line, param, v)))
                    cases.append((name, f, want, f"{v:.7f}"))

    def one(c):
        name, f, want, v = c
        r = lvs.check(gds, f, tmp_path / f"run_{name}", TOP)
        return name, want, r["verdict"], v, r.get("errors", [])[:2]

    with cf.ThreadPoolExecutor(max_workers=4) as ex:
        got = list(ex.map(one, cases))
    wrong = [g for g in got if g[1] != g[2]]
    assert len(got) == 16 and not wrong, wrong


def test_lvs_exit_code_is_judged(signoff_build, tmp_path, monkeypatch):
    """run_lvs.py exits 0 after any comparison: a faked run that leaves the real (matching)
    log and database but exits 1 fails the gate; the same run exiting 0 passes."""
    gds = work(signoff_build) / "gds" / f"{TOP}.gds"
    cdl = lvs.spec.ROOT / "cells" / TOP / f"{TOP}.cdl"
    real = work(signoff_build) / "lvs" / "cell"

    for code, want in ((0, "pass"), (1, "fail"), (2, "fail")):
        def fake_run(cmd, cwd=None, log=None, timeout=None, env=None, code=code):
            run_dir = Path(next(a for a in cmd if a.startswith("--run_dir=")).split("=", 1)[1])
            for f in (f"{TOP}.log", f"{TOP}.lvsdb"):
                shutil.copyfile(real / f, run_dir / f)
            return code, 0.0
        monkeypatch.setattr(lvs, "run", fake_run)
        r = lvs.check(gds, cdl, tmp_path / f"run_{code}", TOP)
        assert r["verdict"] == want and r["exit_code"] == code, r
        assert r["log_match"] and r["n_errors"] == 0
        assert bool(r["problems"]) == (code != 0)
