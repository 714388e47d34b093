"""The specification is the one source of numbers: the views, benches, corners, extraction
settings and limits that the code uses are compared with it here."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CELL, ROOT, result, work
from omtile import spec
from omtile.signoff import views

S = spec.load()
CDIR = ROOT / "cells" / CELL


def lib(corner: str) -> dict:
    return views.parse_liberty(CDIR / f"{CELL}_{S['corners'][corner]['liberty']}.lib")


def test_corners_are_the_kit_liberty_corners():
    assert S["corners"]["typ"] == {**S["corners"]["typ"], "lib": "mos_tt", "vdd": 1.2, "temp": 25,
                                   "liberty": "typ_1p20V_25C"}
    assert S["corners"]["slow"] == {**S["corners"]["slow"], "lib": "mos_ss", "vdd": 1.08, "temp": 125,
                                    "liberty": "slow_1p08V_125C"}


def _attr(text: str, name: str) -> str:
    m = re.search(rf"\b{name}\s*:\s*\"?([^;\"]+)\"?\s*;", text)
    assert m, name
    return m.group(1).strip()


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_committed_liberty_matches_the_spec(corner):
    c, b = S["corners"][corner], S["bench"]
    text = (CDIR / f"{CELL}_{c['liberty']}.lib").read_text()
    assert f"library (omtile_{c['liberty']})" in text
    assert float(_attr(text, "nom_voltage")) == c["vdd"]
    assert float(_attr(text, "nom_temperature")) == c["temp"]
    assert float(_attr(text, "slew_lower_threshold_pct_rise")) == 100 * b["slew_lo"]
    assert float(_attr(text, "slew_upper_threshold_pct_rise")) == 100 * b["slew_hi"]
    assert float(_attr(text, "input_threshold_pct_rise")) == 100 * b["delay_th"]
    assert float(_attr(text, "output_threshold_pct_fall")) == 100 * b["delay_th"]
    idx1 = re.search(r'index_1\s*\("([^"]+)"\)', text).group(1)
    idx2 = re.search(r'index_2\s*\("([^"]+)"\)', text).group(1)
    assert [float(x) * 1000 for x in idx1.split(",")] == pytest.approx(b["slews_ps"])
    assert [float(x) * 1000 for x in idx2.split(",")] == pytest.approx(b["loads_ff"])
    assert float(re.search(r"\barea\s*:\s*([0-9.]+)", text).group(1)) == pytest.approx(
        S["template"]["pitch_x"] * S["template"]["pitch_y"])


def test_char_results_use_the_spec(signoff_build):
    import json
    for corner, c in S["corners"].items():
        d = json.loads((work(signoff_build) / "char" / f"char_{corner}.json").read_text())
        assert (d["process"], d["vdd"], d["temp"]) == (c["lib"], c["vdd"], c["temp"])
        assert d["slews_ps"] == S["bench"]["slews_ps"] and d["loads_ff"] == S["bench"]["loads_ff"]


def S_TECH_LEF():
    from omtile import tech
    return tech.stdcell_dir() / "lef" / S["kit"]["tech_lef"]


def test_template_numbers():
    t = S["template"]
    for k in ("pitch_x", "pitch_y"):
        assert round(t[k] / t["track_grid"], 9) == int(round(t[k] / t["track_grid"]))
    lef = (CDIR / f"{CELL}.lef").read_text()
    assert f"SIZE {t['pitch_x']:.3f} BY {t['pitch_y']:.3f}" in lef
    # O and Obar on the kit's Metal2 tracks (sg13g2_tech.lef: Metal2 PITCH, OFFSET 0)
    tl = (S_TECH_LEF()).read_text()
    m = re.search(r"LAYER Metal2.*?PITCH\s+([0-9.]+)\s*;\s*OFFSET\s+([0-9.]+)", tl, re.S)
    assert float(m.group(1)) == t["m2_pitch"] and float(m.group(2)) == 0.0


def test_schematic_devices_are_the_spec_sizes():
    p = spec.cell(CELL)
    text = (CDIR / f"{CELL}.cdl").read_text()
    devs = [ln for ln in text.splitlines() if ln.startswith("MM")]
    assert len(devs) == 8
    for ln in devs:
        w = float(re.search(r"w=([0-9.]+)u", ln).group(1))
        l = float(re.search(r"l=([0-9.]+)u", ln).group(1))
        want = p["w_nmos"] if "nmos" in ln else p["w_pmos"]
        assert (w, l) == (want, p["l"])
    assert re.search(r"\.SUBCKT " + CELL + " " + " ".join(p["ports"]) + r"\s*$", text, re.M)


def test_extraction_setting_per_corner_is_what_the_flow_runs():
    src = (ROOT / "src" / "omtile" / "signoff" / "pex.py").read_text()
    for corner, c in S["corners"].items():
        assert c["extraction"].startswith("klayout-pex 0.6.12 2.5D mode CC"), corner
    assert '"--2.5D", "--mode", "CC"' in src
    v = subprocess.run([str(Path(sys.executable).parent / "kpex"), "--version"], capture_output=True, text=True)
    assert "0.6.12" in v.stdout + v.stderr


def test_ci_time_limit_is_the_specs():
    ci = (ROOT / ".ci" / "run").read_text()
    m = re.search(r"CI_MINUTES=(\d+)", ci)
    assert m and int(m.group(1)) == S["limits"]["ci_minutes"]


def test_limits():
    L = S["limits"]
    assert L["drc_errors"] == 0
    assert (L["liberty_regen_rel"], L["liberty_regen_abs_ps"]) == (0.01, 0.5)
    assert (L["resim_rel"], L["resim_abs_ps"]) == (0.05, 2.0)
    assert L["balance_rel"] == 0.01


def test_no_sdc_or_derates_yet():
    """No SDC or timing derate exists yet (no block is timed); the corner-RC pairs are the
    spec's extraction strings, compared above. This test fails once one is added without a
    comparison with the spec."""
    assert not [p for d in ("spec", "cells", "src", "tests") for p in (ROOT / d).glob("**/*.sdc")]
