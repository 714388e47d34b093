"""Extraction step: klayout-pex netlist parsing and the checks on its output."""
from __future__ import annotations

from pathlib import Path

import pytest

from conftest import CELL, result, work
from omtile import spec
from omtile.signoff import pex
from omtile.signoff.kit import SignoffError

NET = """* test
.SUBCKT cell A B VSS
X$1 A B VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07
Cext_1 A B 1.5f
Cext_2 A VSS 0.5f
Cext_3 \\$4 B 2e-16
.ENDS cell
"""


def test_totals_count_both_ends(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text(NET)
    r = pex.parse_netlist(p, "cell")
    assert r["ports"] == ["A", "B", "VSS"] and r["devices"] == 1
    assert r["net_cap_ff"]["A"] == pytest.approx(2.0)
    assert r["net_cap_ff"]["B"] == pytest.approx(1.7)
    assert r["net_cap_ff"]["$4"] == pytest.approx(0.2)


@pytest.mark.parametrize("bad", [
    NET.replace(".ENDS cell\n", ""),                      # unterminated
    NET.replace("Cext_2 A VSS 0.5f", "Cext_2 A VSS"),      # capacitor without value
    NET.replace("Cext_2 A VSS 0.5f", "Cext_2 A VSS 0.5q"), # unknown unit
    NET.replace("Cext_2 A VSS 0.5f", "garbage line"),      # unexpected line
    NET.replace(".SUBCKT cell", ".SUBCKT other"),          # no such subcircuit
])
def test_garbled_netlist_fails(tmp_path, bad):
    p = tmp_path / "n.spice"
    p.write_text(bad)
    with pytest.raises(SignoffError):
        pex.parse_netlist(p, "cell")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SignoffError):
        pex.parse_netlist(tmp_path / "none.spice", "cell")


def schematic_devices() -> int:
    """The number of MOS devices in the cell's schematic."""
    cell = spec.cell(CELL)["name"]
    kit = spec.load()["kit"]
    text = (spec.ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    return sum(1 for ln in text.splitlines()
               if ln.upper().startswith("M") and (f" {kit['nmos']} " in ln or f" {kit['pmos']} " in ln))


def test_real_extraction(signoff_build):
    r = result(signoff_build, "pex")
    assert r["verdict"] == "pass" and r["devices"] == schematic_devices()
    for p in spec.cell(CELL)["ports"]:
        assert p in r["ports"]


def test_missing_port_fails(signoff_build, tmp_path):
    with pytest.raises(SignoffError):
        pex.extract(work(signoff_build) / "gds" / f"{CELL}.gds", CELL, tmp_path / "x",
                    ports=["A", "NOPORT"])


def test_missing_layout_fails(tmp_path):
    with pytest.raises(SignoffError):
        pex.extract(tmp_path / "none.gds", CELL, tmp_path / "x")


def test_missing_kpex_fails(tmp_path, monkeypatch):
    import sys
    monkeypatch.setattr(sys, "executable", str(tmp_path / "python"))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SignoffError):
        pex.kpex_exe()


def _cdl_with_pmos_width(tmp_path, factor: float):
    """A copy of the schematic with the first PMOS device's W scaled by factor."""
    import re
    cell = spec.cell(CELL)["name"]
    text = (spec.ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    pm = spec.load()["kit"]["pmos"]
    line = next(ln for ln in text.splitlines() if ln.upper().startswith("M") and f" {pm} " in ln)
    w = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
    f = tmp_path / f"{cell}_w{factor}.cdl"
    f.write_text(text.replace(line, re.sub(r"\bw=[0-9.]+u", f"w={w * factor:.4f}u", line)))
    return f, cell


def test_kpex_own_lvs_is_read_with_a_schematic(signoff_build, tmp_path):
    """With a schematic kpex runs its own LVS (and exits 0 whatever it finds): the true schematic
    passes, one with a PMOS W changed stops the extraction with kpex's mismatch."""
    gds = work(signoff_build) / "gds" / f"{CELL}.gds"
    good, cell = _cdl_with_pmos_width(tmp_path, 1.0)
    r = pex.extract(gds, cell, tmp_path / "good", good, spec.cell(CELL)["ports"])
    assert r["devices"] == schematic_devices()
    assert "Netlists match" in (tmp_path / "good" / "kpex.out").read_text()
    bad, _ = _cdl_with_pmos_width(tmp_path, 1.5)
    with pytest.raises(SignoffError, match="kpex's own LVS"):
        pex.extract(gds, cell, tmp_path / "bad", bad, spec.cell(CELL)["ports"])
    assert "Netlists don't match" in (tmp_path / "bad" / "kpex.out").read_text()


@pytest.mark.parametrize("log,ok", [
    ("Netlists match.\n", True),
    ("ERROR : Netlists don't match\n", False),
    ("Netlists match.\nERROR : Netlists don't match\n", False),
    ("no comparison line\n", False),
], ids=["match", "mismatch", "both", "neither"])
def test_kpex_log_verdict_with_a_schematic(signoff_build, tmp_path, monkeypatch, log, ok):
    """kpex replaced by a fake that writes the real netlist and a given log, exit 0: with a
    schematic only a log that says 'Netlists match' and not "don't match" passes."""
    import shutil
    cell = spec.cell(CELL)["name"]
    real_net = work(signoff_build) / "pex" / f"{cell}_pex.spice"

    def fake_run(cmd, cwd=None, log=None, timeout=None, env=None, text=log):
        shutil.copyfile(real_net, Path(cmd[cmd.index("-o") + 1]))
        log.write_text(text)
        return 0, 0.0
    monkeypatch.setattr(pex, "run", fake_run)
    monkeypatch.setattr(pex, "kpex_exe", lambda: "kpex")
    cdl = spec.ROOT / "cells" / cell / f"{cell}.cdl"
    gds = work(signoff_build) / "gds" / f"{cell}.gds"
    if ok:
        assert pex.extract(gds, cell, tmp_path / "r", cdl)["devices"] == schematic_devices()
    else:
        with pytest.raises(SignoffError, match="kpex's own LVS"):
            pex.extract(gds, cell, tmp_path / "r", cdl)
    # without a schematic kpex compares with a dummy and its verdict is not read
    assert pex.extract(gds, cell, tmp_path / "r2", None)["devices"] == schematic_devices()
