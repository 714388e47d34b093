"""Extraction step: klayout-pex netlist parsing and the checks on its output."""
from __future__ import annotations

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


def test_real_extraction(signoff_build):
    r = result(signoff_build, "pex")
    assert r["verdict"] == "pass" and r["devices"] == 8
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
