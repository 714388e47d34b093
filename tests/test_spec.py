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
    assert float(_attr(text, "slew_derate_from_library")) == S["liberty"]["slew_derate"]
    assert float(_attr(text, "nom_process")) == S["liberty"]["nom_process"]
    assert float(_attr(text, "process")) == S["liberty"]["nom_process"]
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
    # the arrays' O/Obar limit is the leaves' (requirements: one tolerance fixed in the spec);
    # the evaluation delay goal against the reference build is issue 8's "at most 3x at typ"
    assert S["array_sim"]["balance_rel"] == L["balance_rel"]
    assert S["array_sim"]["delay_ratio_goal"] == 3.0


def test_no_sdc_yet():
    """No SDC exists yet (no block is timed); the Liberty's slew derate and the corner-RC pairs
    are the spec's (compared in this file). This test fails once an SDC is added without a
    comparison with the spec."""
    assert not [p for d in ("spec", "cells", "src", "tests") for p in (ROOT / d).glob("**/*.sdc")]


# ------------------------------------------------------------------ numbers the code takes from the spec
# Each test below sets the loaded spec's value to one no code holds and finds it where the code
# uses it: a number written back into the code fails here.


class _Stop(Exception):
    pass


def test_liberty_derate_and_process_are_written_from_the_spec(monkeypatch, tmp_path):
    import json
    c = json.loads((ROOT / "tests" / "cases" / "views" / "char_typ.json").read_text())
    b = spec.load()["bench"]
    monkeypatch.setitem(b, "slews_ps", c["slews_ps"])
    monkeypatch.setitem(b, "loads_ff", c["loads_ff"])
    monkeypatch.setitem(spec.load()["liberty"], "slew_derate", 0.625)
    monkeypatch.setitem(spec.load()["liberty"], "nom_process", 1.5)
    text = views.write_liberty(c, tmp_path / "x.lib").read_text()
    assert float(_attr(text, "slew_derate_from_library")) == 0.625
    assert float(_attr(text, "nom_process")) == 1.5 and float(_attr(text, "process")) == 1.5


def test_timeouts_come_from_the_spec(monkeypatch, tmp_path):
    """Every tool time-out is the spec's [timeouts] value (a safety net, not a limit)."""
    from omtile import runinfo
    from omtile.signoff import kit, logic, pex, pinaccess, sim
    to = spec.load()["timeouts"]
    for k, v in zip(("tool_s", "kpex_s", "ngspice_s", "icarus_s", "git_s", "openroad_s"),
                    (1111, 2222, 3333, 4444, 5555, 6666)):
        monkeypatch.setitem(to, k, v)
    seen = {}

    def fake_sub(cmd, **kw):
        seen.setdefault(cmd[0], kw.get("timeout"))
        return subprocess.CompletedProcess(cmd, 0, "", "")
    monkeypatch.setattr(kit.subprocess, "run", fake_sub)
    kit.run(["kittool"])
    assert seen["kittool"] == 1111
    monkeypatch.setattr(runinfo.subprocess, "run", fake_sub)
    runinfo.commit()
    assert seen["git"] == 5555
    monkeypatch.setattr(logic.subprocess, "run", fake_sub)
    logic.run_tool(["iverilog"], "iverilog", tmp_path)
    assert seen["iverilog"] == 4444

    def fake_run(cmd, cwd=None, log=None, timeout=None, env=None):
        seen[Path(cmd[0]).name] = timeout
        raise _Stop
    monkeypatch.setattr(sim, "run", fake_run)
    with pytest.raises(_Stop):
        sim.ngspice(["* x", ".op"], tmp_path / "ng", "x")
    assert seen["ngspice"] == 3333
    monkeypatch.setattr(pex, "run", fake_run)
    monkeypatch.setattr(pex, "kpex_exe", lambda: "kpex")
    (tmp_path / "x.gds").write_bytes(b"")
    with pytest.raises(_Stop):
        pex.extract(tmp_path / "x.gds", CELL, tmp_path / "pex")
    assert seen["kpex"] == 2222
    monkeypatch.setattr(pinaccess, "run", fake_run)
    monkeypatch.setattr(pinaccess, "need_tool", lambda name: name)
    monkeypatch.setattr(pinaccess, "tech_lef", lambda: tmp_path / "tech.lef")
    (tmp_path / "c.lef").write_text(f"SITE omtile_site\nEND omtile_site\nMACRO {CELL}\n  SIZE 4.32 BY 3.36 ;\nEND {CELL}\n")
    with pytest.raises(_Stop):
        pinaccess.check_pin(CELL, pinaccess.signal_pins(CELL)[0], tmp_path / "c.lef", tmp_path / "pa")
    assert seen["openroad"] == 6666


def test_kit_name_comes_from_the_spec(monkeypatch, tmp_path):
    """The kit name (PDK for the tools, kpex's --pdk, the kit folder) is the spec's; the CI
    script and the Makefile export the same name."""
    from omtile import tech
    from omtile.signoff import kit, pex
    ci = (ROOT / ".ci" / "run").read_text()
    mk = (ROOT / "Makefile").read_text()
    assert re.search(r"^export PDK=(\S+)$", ci, re.M).group(1) == S["kit"]["name"]
    assert re.search(r"^export PDK := (\S+)$", mk, re.M).group(1) == S["kit"]["name"]
    monkeypatch.setitem(spec.load()["kit"], "name", "nokit")
    seen = {}

    def fake_sub(cmd, **kw):
        seen["PDK"] = kw["env"]["PDK"]
        return subprocess.CompletedProcess(cmd, 0, "", "")
    monkeypatch.setattr(kit.subprocess, "run", fake_sub)
    kit.run(["kittool"])
    assert seen["PDK"] == "nokit"

    def fake_run(cmd, **kw):
        seen["cmd"] = cmd
        raise _Stop
    monkeypatch.setattr(pex, "run", fake_run)
    monkeypatch.setattr(pex, "kpex_exe", lambda: "kpex")
    (tmp_path / "x.gds").write_bytes(b"")
    with pytest.raises(_Stop):
        pex.extract(tmp_path / "x.gds", CELL, tmp_path / "pex")
    assert seen["cmd"][seen["cmd"].index("--pdk") + 1] == "nokit"
    with pytest.raises(tech.KitMissing, match="nokit"):
        tech.pdk_root()


def _netlist(tmp_path) -> Path:
    f = tmp_path / "n.spice"
    f.write_text(f".SUBCKT {CELL} " + " ".join(spec.cell(CELL)["ports"]) + "\n.ENDS\n")
    return f


def test_bench_times_come_from_the_spec(monkeypatch, tmp_path):
    """Characterisation window, logic sample time, leakage, DC-test and net-charge benches,
    compare window: each deck carries the spec's (changed) value."""
    from omtile.signoff import balance, compare, sim, xcheck
    b = spec.load()["bench"]
    monkeypatch.setitem(b, "char_window", {"rise": 0.4, "fall": 1.3, "stop": 2.7})
    monkeypatch.setitem(b, "sample_steps_before_end", 7)
    monkeypatch.setitem(b, "leak_tran_ns", 1.7)
    monkeypatch.setitem(b, "leak_sample_ns", 1.3)
    monkeypatch.setitem(b, "leak_step_ps", 13.0)
    monkeypatch.setitem(b, "netcap_ramp_ns", 1.9)
    monkeypatch.setitem(b, "netcap_tran_ns", 3.1)
    monkeypatch.setitem(b, "netcap_step_ps", 17.0)
    monkeypatch.setitem(spec.load()["compare"], "window", {"rise": 0.3, "fall": 1.1, "stop": 2.9})
    cph, ph = b["char_phase_ns"] * 1e-9, b["phase_ns"] * 1e-9
    assert sim._arc_window() == pytest.approx((0.4 * cph, 1.3 * cph, 2.7 * cph))
    assert xcheck._times() == pytest.approx(sim._arc_window())
    w = compare.window()
    assert (w["t_r"], w["t_f"], w["stop"]) == pytest.approx((0.3 * ph, 1.1 * ph, 2.9 * ph))
    net = _netlist(tmp_path)
    vec = [{"phase": "eval", "A": 1, "Abar": 0, "B": 0, "Bbar": 1, "S": 0, "Sbar": 1}]
    deck, _ = sim.logic_deck(net, spec.cell(CELL), S["corners"]["typ"], vec)
    t = ph - 7 * b["step_ps"] * 1e-12
    out0 = spec.outputs(spec.cell(CELL))[0]
    assert f".meas tran o0_0 FIND v({sim.out_node(out0)}) AT={t:.6e}" in deck
    decks = []

    def capture(deck, run_dir, name, timeout=None):
        decks.append("\n".join(deck))
        raise _Stop
    monkeypatch.setattr(sim, "ngspice", capture)
    with pytest.raises(_Stop):
        sim.leakage(net, CELL, "typ", tmp_path)
    assert "AT=1.3n" in decks[-1] and ".tran 13.0p 1.7n" in decks[-1]
    monkeypatch.setitem(b, "dc_tran_ns", 1.9)
    monkeypatch.setitem(b, "dc_sample_ns", 1.8)
    monkeypatch.setitem(b, "dc_step_ps", 11.0)
    dc_net = ROOT / "tests" / "cases" / "dc" / "nocell_inv.spice"
    dc_table = {"name": "nocell_inv", "check": "dc", "ports": ["IN", "OUT", "VDD", "VSS"],
                "directions": {"IN": "input", "OUT": "output", "VDD": "inout", "VSS": "inout"},
                "dc": [{"inputs": {"IN": 1}, "expect": {"OUT": [0.0, 0.1]}}]}
    with pytest.raises(_Stop):
        sim.run_dc(dc_net, dc_table, "typ", tmp_path)
    assert "AT=1.8n" in decks[-1] and ".tran 11.0p 1.9n" in decks[-1]
    cnet = tmp_path / "c.spice"
    cnet.write_text(f".SUBCKT {CELL} O VSS\nC1 O VSS 1f\n.ENDS\n")
    with pytest.raises(_Stop):
        balance.simulated_net_cap(cnet, CELL, ["O"], tmp_path)
    assert "PWL(0 0 1.9n 1)" in decks[-1] and "TO=3.1n" in decks[-1] and ".tran 17.0p 3.1n" in decks[-1]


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
    from omtile.signoff import chain
    P = chain.params(spec.cell(CELL))
    values = [P["load_ff"], P["input_slew_ps"], P["edge_ns"], P["start_ns"], S["limits"]["chain_sta_rel"]]
    names = [CELL, P["driver"]["cell"], S["kit"]["name"], S["kit"]["stdcell_lib"],
             *(f'"{p}"' for p in CT_PORTS), *(f"'{p}'" for p in CT_PORTS)]
    for mod in ("chain", "sta"):
        nums, strs = _literals(ROOT / "src" / "omtile" / "signoff" / f"{mod}.py")
        for v in values:
            assert v not in nums, (mod, v)
        for n in names:
            assert not [s for s in strs if n in s and not s.startswith(('"""', "'''"))], (mod, n)


CT_PORTS = spec.cell(CELL)["ports"]


def test_chain_and_sta_results_use_the_spec(signoff_build):
    from omtile.signoff import chain, sta
    P, L = chain.params(spec.cell(CELL)), S["limits"]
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
    tcls = sorted((work(signoff_build) / "chain" / "sta").glob("*/*.tcl"))
    assert len(tcls) == len(want)
    for f in tcls:
        t = f.read_text()
        assert re.search(rf"^set_input_transition {P['input_slew_ps']} ", t, re.M), f
        assert re.search(rf"^set_load {P['load_ff']} ", t, re.M), f
        assert "set_cmd_units -time ps -capacitance fF" in t
        for h, v in P["hold"].items():
            assert f"set_case_analysis {v} [get_ports {{{h}}}]" in t
    decks = sorted((work(signoff_build) / "chain" / "ngspice").glob("*/*.sp"))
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
        assert seen == {(a, o, e) for a, o in sta.expected_arcs(spec.cell(CELL)) for e in ("rise", "fall")}
