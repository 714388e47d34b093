"""The specification is the one source of numbers: the views, benches, corners, extraction
settings and limits that the code uses are compared with it here."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, result
from omtile import spec
from omtile.signoff import views

S = spec.load()
CELL = spec.cell()["name"]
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
        d = json.loads((signoff_build / "char" / f"char_{corner}.json").read_text())
        assert (d["process"], d["vdd"], d["temp"]) == (c["lib"], c["vdd"], c["temp"])
        assert d["slews_ps"] == S["bench"]["slews_ps"] and d["loads_ff"] == S["bench"]["loads_ff"]


def test_template_numbers():
    t = S["template"]
    for k in ("pitch_x", "pitch_y"):
        assert round(t[k] / t["track_grid"], 9) == int(round(t[k] / t["track_grid"]))
    lef = (CDIR / f"{CELL}.lef").read_text()
    assert f"SIZE {t['pitch_x']:.3f} BY {t['pitch_y']:.3f}" in lef
    assert t["m2_global_x"][1] - t["m2_global_x"][0] == pytest.approx(t["track_grid"])  # adjacent


def test_schematic_devices_are_the_spec_sizes():
    p = spec.cell()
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


# ------------------------------------------------------------------------------ chain and sta

def _literals(path: Path) -> tuple[list[float], list[str]]:
    import io
    import tokenize
    nums, strs = [], []
    for tok in tokenize.generate_tokens(io.StringIO(path.read_text()).readline):
        if tok.type == tokenize.NUMBER:
            nums.append(float(tok.string.replace("_", "")))
        elif tok.type == tokenize.STRING:
            strs.append(tok.string)
    return nums, strs


def test_chain_and_sta_code_hold_no_spec_number_or_name():
    """The chain's numbers (load, slew, times, limit) and names (cell, driver, kit, pins) are read
    from the spec: none is a literal of the modules."""
    P = S["chain"]
    values = [P["load_ff"], P["input_slew_ps"], P["edge_ns"], P["start_ns"], S["limits"]["chain_sta_rel"]]
    names = [P["cell"], P["driver"]["cell"], S["kit"]["name"], S["kit"]["stdcell_lib"],
             *(f'"{p}"' for p in CT_PORTS), *(f"'{p}'" for p in CT_PORTS)]
    for mod in ("chain", "sta"):
        nums, strs = _literals(ROOT / "src" / "omtile" / "signoff" / f"{mod}.py")
        for v in values:
            assert v not in nums, (mod, v)
        for n in names:
            assert not [s for s in strs if n in s and not s.startswith(('"""', "'''"))], (mod, n)


CT_PORTS = spec.cell()["ports"]


def test_chain_and_sta_results_use_the_spec(signoff_build):
    P, L = S["chain"], S["limits"]
    ch = result(signoff_build, "chain")
    assert ch["verdict"] == "report" and ch["limit_rel"] == L["chain_sta_rel"]
    want = sorted((s, c, n) for s in ("buf", "ideal") for c in P["corners"] for n in P["lengths"])
    assert sorted((r["source"], r["corner"], r["length"]) for r in ch["rows"]) == want
    # the misses, judged again here from the two figures of each row and the spec's limit
    for r in ch["rows"]:
        for e in ("rise", "fall"):   # the figures are rounded to 0.1 ps in the result
            rel = (r["sta_ps"][e] - r["ngspice_ps"][e]) / r["ngspice_ps"][e]
            assert r["rel"][e] == pytest.approx(rel, abs=0.1 / r["ngspice_ps"][e] + 1e-4), r
        assert r["within"] == all(abs(v) <= L["chain_sta_rel"] for v in r["rel"].values()), r
        assert (r["id"] in ch["misses"]) != r["within"]
    # the Liberty check at the spec's resim limits
    for c in P["corners"]:
        lc = ch["liberty_check"][c]
        for e in ("rise", "fall"):
            assert lc[e]["tol_ps"] == pytest.approx(max(L["resim_rel"] * lc[e]["liberty_ps"], L["resim_abs_ps"]), abs=0.01)
    # what OpenSTA and ngspice were given
    tcls = sorted((signoff_build / "chain" / "sta").glob("*/*.tcl"))
    assert len(tcls) == len(want)
    for f in tcls:
        t = f.read_text()
        assert re.search(rf"^set_input_transition {P['input_slew_ps']} ", t, re.M), f
        assert re.search(rf"^set_load {P['load_ff']} ", t, re.M), f
        assert "set_cmd_units -time ps -capacitance fF" in t
        for h, v in P["hold"].items():
            assert f"set_case_analysis {v} [get_ports {{{h}}}]" in t
    decks = sorted((signoff_build / "chain" / "ngspice").glob("*/*.sp"))
    assert len(decks) == 2 * len(P["corners"])
    for f in decks:
        t = f.read_text()
        corner = f.parent.name
        assert f".lib cornerMOSlv.lib {S['corners'][corner]['lib']}" in t
        loads = re.findall(r"^CLB?\S* \S+ 0 (\S+)f$", t, re.M)
        assert loads and all(float(x) == P["load_ff"] for x in loads)
        ramp = P["input_slew_ps"] / (S["bench"]["slew_hi"] - S["bench"]["slew_lo"]) * 1e-12
        pts = re.search(r"^VIN\S+ \S+ 0 PWL\(([^)]*)\)", t, re.M).group(1).split()
        times = [float(x) for x in pts[0::2]]
        assert times[2] - times[1] == pytest.approx(ramp, rel=1e-6)
        assert times[1] == pytest.approx(P["start_ns"] * 1e-9)
    # sta: every corner's committed Liberty, each beside the kit Liberty of its corner
    st = result(signoff_build, "sta")
    assert set(st["libraries"]) == {f"{CELL}_{c['liberty']}.lib" for c in S["corners"].values()}
    for r in st["libraries"].values():
        lib = S["corners"][r["corner"]]["liberty"]
        assert r["kit_liberty"].endswith(f"{S['kit']['stdcell_lib']}_{lib}.lib")
        seen = {(a["from"], a["to"], a["edge"]) for a in r["found_arcs"] + r["missing_arcs"]}
        assert seen == {(a, o, e) for a, o in spec.cell()["arcs"] for e in ("rise", "fall")}
