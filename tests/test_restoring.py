"""The cell-generic sign-off steps on the restoring cells of the table (kind = "restoring": the
input drivers omtile_drvs and omtile_drvd), driven only by their cell tables.

Before their layout exists the benches run on a netlist made from each schematic
(sim.schematic_netlist: the M devices as the kit's X subcircuits, same W and L; no parasitics).
Both drivers are characterised at typ and slow on a 3 x 3 sub-grid of the spec's table axes
(slew and load indices 0, 1 and the last: the crosscheck point (1, 1), max_transition at the
last slew and the last load stay those of the spec), to keep the module within minutes; the
flow characterises the whole grid. Then:

* sim: the protocol in ngspice against the Verilog model in Icarus, and the swing figures by
  the expected level of each rail (the select driver holds both rails high at the end of
  pre-discharge: pre_min; the data driver both low: pre_max), rebuilt from a waveform dump;
* char: the restoring conventions (supply energy only, C*VDD^2 per rising output, leakage over
  every input combination) and the checks of judge_char;
* views: the Liberty header of the kind (no pass-cell statement), the functions against the
  model on every input code, the specify block (two arcs from X, negative-unate arcs) compiled
  by Icarus with the model;
* sta: OpenSTA reads each Liberty and finds every arc;
* xcheck: every entry of every arc, every pin capacitance and the leakage rebuilt by the
  waveform-dump benches; planted faults (a factor of 2 in each entry type, a swapped edge of a
  negative-unate arc, a swapped sense, the two arcs of one edge exchanged, the arcs of two held
  states exchanged, min or max for the mean) are caught, each naming its arc and entry;
* flow: the chain and compare steps are n/a for the drivers.
"""
from __future__ import annotations

import concurrent.futures as cf
import copy
import itertools
import re
import time
from pathlib import Path

import pytest

from omtile import flow, spec
from omtile.signoff import logic, sim, sta, views, xcheck
from omtile.signoff.kit import SignoffError

DRIVERS = [n for n, c in spec.cells().items() if c.get("kind") == "restoring"]
CORNERS = list(spec.corners())
SI, LI = xcheck.GRID_POINT
PASS_WORDS = ("pass-transistor", "pass cell", "pass device", "Select arcs", "select code", "path ON")


def rel() -> float:
    return spec.limits()["crosscheck_rel"]


def failed(res: dict) -> set[str]:
    return {it["name"].split(" (")[0] for it in res["items"] if not it["ok"]}


def arc(char: dict, related: str, out: str) -> dict:
    hits = [a for a in char["arcs"] if (a["related_pin"], a["pin"]) == (related, out)]
    assert len(hits) == 1, (related, out)
    return hits[0]


# ------------------------------------------------------------------------------ fixtures

SUB = (0, 1, -1)      # the indices of the spec's slew and load axes the module characterises


@pytest.fixture(scope="module", autouse=True)
def sub_grid():
    """The spec's bench axes cut to the SUB indices for this module (undone after it)."""
    b = spec.load()["bench"]
    assert SI == 1 and LI == 1 and len(b["slews_ps"]) > 3 and len(b["loads_ff"]) > 3
    mp = pytest.MonkeyPatch()
    mp.setitem(b, "slews_ps", [b["slews_ps"][k] for k in SUB])
    mp.setitem(b, "loads_ff", [b["loads_ff"][k] for k in SUB])
    yield
    mp.undo()

@pytest.fixture(scope="module")
def nets(tmp_path_factory) -> dict[str, Path]:
    d = tmp_path_factory.mktemp("schematic")
    return {c: sim.schematic_netlist(spec.ROOT / "cells" / c / f"{c}.cdl", d / f"{c}_sch.spice") for c in DRIVERS}


@pytest.fixture(scope="module")
def chars(nets, tmp_path_factory) -> dict[tuple[str, str], dict]:
    """Both drivers at both corners, side by side (each run one ngspice thread per deck)."""
    d = tmp_path_factory.mktemp("char")
    t0 = time.monotonic()

    def one(job):
        c, k = job
        return sim.characterise(nets[c], c, k, d / c / k, 10.0, spec.cell(c))

    jobs = [(c, k) for c in DRIVERS for k in CORNERS]
    with cf.ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        out = dict(zip(jobs, ex.map(one, jobs)))
    print(f"characterisation, {len(jobs)} cell corners: {time.monotonic() - t0:.1f} s (benchmark, not a gate)")
    return out


@pytest.fixture(scope="module")
def libs(chars, tmp_path_factory) -> dict[str, dict[str, Path]]:
    d = tmp_path_factory.mktemp("libs")
    out = {}
    for c in DRIVERS:
        out[c] = {}
        for k in CORNERS:
            out[c][k] = views.write_liberty(chars[(c, k)], d / c / f"{c}_{spec.corners()[k]['liberty']}.lib")
    return out


@pytest.fixture(scope="module")
def xruns(chars, nets, tmp_path_factory) -> dict[tuple[str, str], dict]:
    """The crosscheck of each driver and corner (its independent figures kept for the planted
    cases)."""
    d = tmp_path_factory.mktemp("xcheck")
    t0 = time.monotonic()
    jobs = list(chars)
    with cf.ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        res = list(ex.map(lambda j: xcheck.crosscheck(chars[j], nets[j[0]], d / j[0], spec.cell(j[0])), jobs))
    print(f"crosscheck, {len(jobs)} cell corners: {time.monotonic() - t0:.1f} s (benchmark, not a gate)")
    return dict(zip(jobs, res))


# ------------------------------------------------------------------------------ the tables and the schematic netlist

def test_the_table_has_both_drivers_as_restoring_cells():
    assert DRIVERS == ["omtile_drvs", "omtile_drvd"]
    assert spec.kind(spec.cell("omtile_plb")) == "pass"
    for c in DRIVERS:
        assert spec.power_ground(spec.cell(c)) == ("VDD", "VSS")


def test_schematic_netlist_keeps_every_device(tmp_path):
    for c in DRIVERS:
        cdl = spec.ROOT / "cells" / c / f"{c}.cdl"
        net = sim.schematic_netlist(cdl, tmp_path / f"{c}.spice")
        m = [ln.split() for ln in cdl.read_text().splitlines() if ln[:1] in "mM"]
        x = [ln.split() for ln in net.read_text().splitlines() if ln[:2] in ("XM", "Xm")]
        assert len(m) == len(x) > 0
        for a, b in zip(m, x):
            assert b[0] == "X" + a[0] and b[1:] == a[1:]     # same nodes, model, W and L
        assert sim.subckt_ports(net, c) == spec.cell(c)["ports"]


@pytest.mark.parametrize("bad", ["model", "short", "none"])
def test_schematic_netlist_refuses_what_it_cannot_convert(tmp_path, bad):
    cdl = tmp_path / "bad.cdl"
    body = {"model": "M1 a b c d nch w=1u l=1u", "short": "M1 a b sg13_lv_nmos", "none": "R1 a b 1k"}[bad]
    cdl.write_text(f".SUBCKT bad a b c d\n{body}\n.ENDS\n")
    with pytest.raises(SignoffError):
        sim.schematic_netlist(cdl, tmp_path / "bad.spice")


def test_plan_of_the_drivers():
    """Two arcs from X on one stimulus (both outputs switch), two stimuli from EV (each held
    state of X), leakage over every input combination, no select bench."""
    for c in DRIVERS:
        pl = xcheck.plan(spec.cell(c))
        assert pl["kind"] == "restoring" and pl["energy_sources"] == "supplies"
        assert [(s["pin"], s["levels"]) for s in pl["stimuli"]] == [
            ("X", {"X": 0, "EV": 1}), ("EV", {"X": 0, "EV": 0}), ("EV", {"X": 1, "EV": 0})] or \
            [(s["pin"], s["levels"]) for s in pl["stimuli"]] == [
            ("X", {"X": 0, "EV": 1}), ("EV", {"X": 1, "EV": 0}), ("EV", {"X": 0, "EV": 0})]
        assert [len(s["arcs"]) for s in pl["stimuli"]] == [2, 1, 1]
        assert pl["selects"] == [] and pl["states"] == []
        assert pl["leak_states"] == [dict(zip(["X", "EV"], v)) for v in itertools.product((0, 1), repeat=2)]
        assert sim.leakage_states(spec.cell(c)) == pl["leak_states"]


@pytest.mark.parametrize("cell", ["omtile_drvs", "omtile_drvd"])
@pytest.mark.parametrize("k", [0, 1, 2, 3])
def test_plan_refuses_an_arc_sense_the_function_does_not_have(cell, k):
    ct = copy.deepcopy(spec.cell(cell))
    a = ct["arcs"][k]
    a["sense"] = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[a["sense"]]
    with pytest.raises(SignoffError, match=f"data arc {a['related']} -> {a['out']} is {a['sense']}"):
        xcheck.plan(ct)


def test_plan_refuses_a_held_level_that_blocks_the_arc():
    ct = copy.deepcopy(spec.cell("omtile_drvs"))
    ct["arcs"][2]["hold"] = {"X": 1}            # EV -> Y with X at 1: Y stays 1
    with pytest.raises(SignoffError, match="does not follow EV"):
        xcheck.plan(ct)


def test_flow_steps_of_the_drivers():
    for c in DRIVERS:
        p = spec.cell(c)
        assert flow.not_applicable("chain", p) and flow.not_applicable("compare", p)
        for s in ("sim", "char", "views", "sta", "xcheck", "balance"):
            assert flow.not_applicable(s, p) is None, s


# ------------------------------------------------------------------------------ sim: logic and swing

@pytest.mark.parametrize("cell", ["omtile_drvs", "omtile_drvd"])
def test_logic_and_swing_at_every_corner(nets, cell, tmp_path):
    p = spec.cell(cell)
    vec = logic.vectors_all(p)
    exp = logic.expected_from_model(p, vec, tmp_path / "icarus")
    pre_high = cell == "omtile_drvs"
    for c in CORNERS:
        vdd = spec.corners()[c]["vdd"]
        smp = sim.run_logic(nets[cell], p, c, vec, tmp_path / c)
        assert logic.compare(exp, sim.digitise(smp, vdd, p), vec) == []
        sw = sim.swing_summary(smp, vec, vdd, p)
        assert sw["ok"] and sim.swing_problems(sw, p) == [], sw
        # the select driver's rails are high at the end of pre-discharge, the data driver's low
        assert ("pre_min" in sw, "pre_max" in sw) == (pre_high, not pre_high), sw
        reb = xcheck.swing_rebuild(nets[cell], p, c, vec, tmp_path / "swing" / c)
        assert xcheck.swing_compare(sw, reb) == []


def _drvs_samples(vdd: float, pre=(1.0, 1.0, 1.0, 1.0)) -> tuple[list[dict], list[dict]]:
    """Clean samples of the select driver's protocol (pre, eval X=0, pre, eval X=1) with the
    pre-discharge rails at the given fractions of VDD (Y, Ybar of the first, then the second)."""
    vec = logic.vectors_all(spec.cell("omtile_drvs"))
    assert [v["phase"] for v in vec] == ["pre", "eval", "pre", "eval"]
    smp = [{"Y": pre[0] * vdd, "Ybar": pre[1] * vdd}, {"Y": 0.0, "Ybar": vdd},
           {"Y": pre[2] * vdd, "Ybar": pre[3] * vdd}, {"Y": vdd, "Ybar": 0.0}]
    return smp, vec


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("rail", [0, 1, 2, 3])
def test_precharged_rail_just_past_the_swing_fails(corner, rail):
    """The select driver's rails at the end of pre-discharge are judged against high_min: at
    the limit passes, just below fails, every other rail clean; the problem names the figure."""
    p = spec.cell("omtile_drvs")
    vdd = spec.corners()[corner]["vdd"]
    lim = spec.swing(p)["high_min"]
    for v, ok in ((lim, True), (lim - 1e-4 / vdd, False)):
        pre = [1.0] * 4
        pre[rail] = v
        smp, vec = _drvs_samples(vdd, tuple(pre))
        sw = sim.swing_summary(smp, vec, vdd, p)
        assert sw["ok"] is ok and sw["pre_min"] == round(v, 4), (v, sw)
        probs = sim.swing_problems(sw, p)
        assert bool(probs) is not ok
        if probs:
            assert probs == [f"swing: lowest high rail at the end of pre-discharge {sw['pre_min']} VDD < {lim} VDD"]


def test_precharged_swing_worst_value_in_both_orders():
    p = spec.cell("omtile_drvs")
    for pre in ((0.97, 1.0, 0.95, 1.0), (0.95, 1.0, 0.97, 1.0)):
        smp, vec = _drvs_samples(1.2, pre)
        assert sim.swing_summary(smp, vec, 1.2, p)["pre_min"] == 0.95     # the lowest, not the highest


def test_swing_of_a_low_pre_discharge_rail_on_the_select_driver_fails():
    """A select driver whose rails end pre-discharge low (the data driver's behaviour) fails."""
    p = spec.cell("omtile_drvs")
    smp, vec = _drvs_samples(1.2, (0.0, 0.0, 0.0, 0.0))
    sw = sim.swing_summary(smp, vec, 1.2, p)
    assert not sw["ok"] and sw["pre_min"] == 0.0 and "pre_max" not in sw


def test_swing_compare_needs_the_same_figures():
    good = {"eval_high_min": 0.99, "eval_low_max": 0.01, "pre_min": 0.98}
    assert xcheck.swing_compare(good, dict(good), 0.01) == []
    assert xcheck.swing_compare(good, {**good, "pre_min": 0.96}, 0.01)
    assert xcheck.swing_compare(good, {"eval_high_min": 0.99, "eval_low_max": 0.01, "pre_max": 0.02}, 0.01)


# ------------------------------------------------------------------------------ char

def test_characterisation_of_the_drivers(chars):
    for (c, k), ch in chars.items():
        assert sim.judge_char(ch) == [], (c, k)
        assert ch["conventions"]["header"] == spec.load()["characterisation"]["restoring"]["header"]
        got = [(a["related_pin"], a["pin"], a["timing_sense"]) for a in ch["arcs"]]
        assert got == [(a["related"], a["out"], a["sense"]) for a in spec.cell(c)["arcs"]]
        assert all(v > 0 for v in ch["pin_cap_ff"].values()) and ch["leakage_nw"] > 0
        # X -> Y and X -> Ybar share one edge: the half where Y rises is the half where Ybar falls
        y, yb = arc(ch, "X", "Y"), arc(ch, "X", "Ybar")
        assert y["rise_energy_fj"] == yb["fall_energy_fj"] and y["fall_energy_fj"] == yb["rise_energy_fj"]


def test_restoring_energy_is_the_supply_less_the_rising_load(chars, xruns):
    """The characterised half-cycle energies of an EV edge (one output switches) against the
    bench's supply energy: the entry plus C*VDD^2 in the half where the output rises, the entry
    alone in the half where it falls; the pass-cell rule (0.5*C*VDD^2 per switching output,
    whichever way) would be off by 0.5*C*VDD^2 in each half, more than the tolerance."""
    for c in DRIVERS:
        ch = chars[(c, "typ")]
        ind = xruns[(c, "typ")]["independent"]["wave"]
        load, vdd = ch["loads_ff"][LI], ch["vdd"]
        for a in ch["arcs"]:
            if a["related_pin"] != "EV":
                continue
            w = next(x for x in ind.values() if x["pin"] == "EV" and a["pin"] in x["outs"] and len(x["outs"]) == 1)
            rh = w["outs"][a["pin"]]["rise_half"]
            for key, h, share in (("rise_energy_fj", rh, load * vdd * vdd), ("fall_energy_fj", 1 - rh, 0.0)):
                e = a[key][SI][LI]
                tot = w["half_total_fj"][h]
                assert tot == pytest.approx(e + share, rel=rel(), abs=rel() * 0.5 * load * vdd * vdd), (c, a["pin"], key)
                assert abs(e + 0.5 * load * vdd * vdd - tot) > rel() * max(abs(tot), 0.5 * load * vdd * vdd)


# ------------------------------------------------------------------------------ views, specify, sta

def test_liberty_header_is_the_restoring_one(libs):
    conv = spec.load()["characterisation"]
    for c in DRIVERS:
        for k, lib in libs[c].items():
            text = " ".join(lib.read_text().split("library (")[0].split())
            assert " ".join(conv["restoring"]["header"].split()[:8]) in text
            for key in conv["restoring"]["texts"]:
                assert " ".join(conv["restoring"][key].split()[:8]) in text, key
            for word in PASS_WORDS:
                assert word not in text, (c, k, word)
            views.parse_liberty(lib)
    plb = (spec.ROOT / "cells" / "omtile_plb" / "omtile_plb_typ_1p20V_25C.lib").read_text()
    assert conv["pass"]["header"] in plb


def test_liberty_functions_agree_with_the_models(libs, tmp_path):
    """The Liberty function of each output against the Verilog model on every input code."""
    for c in DRIVERS:
        p = spec.cell(c)
        ins, outs = spec.inputs(p), spec.outputs(p)
        codes = [dict(zip(ins, v)) for v in itertools.product((0, 1), repeat=len(ins))]
        got = logic.run_icarus(p, [{"phase": "eval", **x} for x in codes], logic.model_path(p), tmp_path / c)
        lib = views.parse_liberty(libs[c]["typ"])
        cell = next(g for g in lib["groups"] if g["type"] == "cell")
        fn = {g["args"][0]: g["attrs"]["function"] for g in cell["groups"] if g["type"] == "pin" and g["args"][0] in outs}
        for x, r in zip(codes, got):
            for o in outs:
                assert r[o] == str(int(xcheck.when_true(fn[o].strip('"'), x))), (c, x, o)


def test_specify_of_the_drivers(libs, tmp_path):
    """Two arcs from X, negative-unate arcs: one path per (input, output), the output's rise and
    fall delays from cell_rise / cell_fall; the model with the block compiles in Icarus and
    gives the protocol's response."""
    b = spec.load()["bench"]
    for c in DRIVERS:
        text = views.specify_text(libs[c]["typ"], libs[c]["slow"])
        paths = re.findall(r"^\s*\((\w+) => (\w+)\) = \(([-\d.]+):([-\d.]+):([-\d.]+), ([-\d.]+):([-\d.]+):([-\d.]+)\);",
                           text, re.M)
        assert sorted((a, o) for a, o, *_ in paths) == sorted((a["related"], a["out"]) for a in spec.cell(c)["arcs"])
        _n, typ = views.arc_delays_ps(libs[c]["typ"], b["input_slew_ps"], b["load_ff"])
        for a, o, r, _r2, _rs, f, _f2, _fs in paths:
            rr, ff = next((x[3], x[4]) for x in typ if x[:2] == (a, o))
            assert float(r) == pytest.approx(rr, abs=1e-3) and float(f) == pytest.approx(ff, abs=1e-3)
        model = tmp_path / f"{c}.v"
        model.write_text((spec.ROOT / "cells" / c / f"{c}.v").read_text())
        views.write_specify(model, libs[c]["typ"], libs[c]["slow"])
        assert views.check_specify(model, libs[c]["typ"], libs[c]["slow"]) == []
        vec = logic.vectors_all(spec.cell(c))
        assert logic.run_icarus(spec.cell(c), vec, model, tmp_path / f"iv_{c}") == \
            logic.expected_from_model(spec.cell(c), vec, tmp_path / f"ref_{c}")


def test_sta_reads_the_driver_liberties(libs, tmp_path):
    for c in DRIVERS:
        for k, lib in libs[c].items():
            r = sta.check_library(lib, spec.cell(c), tmp_path / c)
            assert r["verdict"] == "pass", r["problems"]
            assert {(x["from"], x["to"]) for x in r["found_arcs"]} == {(a["related"], a["out"]) for a in spec.cell(c)["arcs"]}


# ------------------------------------------------------------------------------ xcheck: the real runs

def test_crosscheck_passes_for_both_drivers_at_both_corners(xruns):
    for (c, k), r in xruns.items():
        assert r["ok"], (c, k, [it for it in r["items"] if not it["ok"]])
        names = {it["name"] for it in r["items"]}
        for a in spec.cell(c)["arcs"]:
            for e in xcheck.ENTRIES + ("timing_sense",):
                assert any(n.startswith(f"{a['related']}->{a['out']} {e}") for n in names), (c, a, e)
        # 3 conditions, 9 per arc (sense, two input slews, six entries), 2 caps, leakage
        assert len(r["items"]) == 3 + 9 * len(spec.cell(c)["arcs"]) + 2 + 1
        assert r["max_rel_diff"] <= rel() / 2, (c, k, r["max_rel_diff"])


def test_resim_reported_delays_and_limits_pass(chars, nets, tmp_path, monkeypatch):
    """resim, the reported delays (every arc, both corners) and max_transition /
    max_capacitance. On the module's sub-grid a point between its entries would hold the
    interpolation error of the coarse grid, so the resim and reported points are moved onto
    entries of it here (slew index 1 and load indices 1 and 2); the flow runs them at the
    spec's points on the whole grid."""
    b = spec.load()["bench"]
    monkeypatch.setitem(b, "resim", {"slew_ps": b["slews_ps"][1], "load_ff": b["loads_ff"][2]})
    monkeypatch.setitem(b, "input_slew_ps", b["slews_ps"][1])
    monkeypatch.setitem(b, "load_ff", b["loads_ff"][1])
    for c in DRIVERS:
        ct = spec.cell(c)
        rs = xcheck.resim(chars[(c, "typ")], nets[c], tmp_path / c / "resim", ct)
        assert rs["verdict"] == "pass" and (rs["pin"], rs["out"]) == (ct["resim"]["pin"], ct["resim"]["out"]), rs
        rd = xcheck.reported_delays([chars[(c, k)] for k in CORNERS], nets[c], tmp_path / c / "reported", ct)
        assert rd["verdict"] == "pass" and len(rd["rows"]) == len(CORNERS) * len(ct["arcs"]), rd
        for k in CORNERS:
            lc = xcheck.limits_check(chars[(c, k)], nets[c], tmp_path / c / "limits", cell_table=ct)
            assert lc["verdict"] == "pass", (c, k, lc["failed"])


# ------------------------------------------------------------------------------ xcheck: planted faults

def _compare(c: str, k: str, bad: dict, xruns) -> set[str]:
    res = xcheck.compare(bad, xruns[(c, k)]["independent"], cell_table=spec.cell(c))
    assert not res["ok"]
    return failed(res)


ARCS = [(c, a["related"], a["out"]) for c in ("omtile_drvs", "omtile_drvd") for a in spec.cell(c)["arcs"]]


@pytest.mark.parametrize("c,related,out", ARCS)
@pytest.mark.parametrize("key", list(xcheck.ENTRIES))
def test_each_entry_doubled_fails(chars, xruns, c, related, out, key):
    for k in CORNERS:
        bad = copy.deepcopy(chars[(c, k)])
        a = arc(bad, related, out)
        a[key] = [[2 * v for v in row] for row in a[key]]
        assert _compare(c, k, bad, xruns) == {f"{related}->{out} {key}"}


NEG = [(c, a["related"], a["out"]) for c, *_ in [(x,) for x in ("omtile_drvs", "omtile_drvd")]
       for a in spec.cell(c)["arcs"] if a["sense"] == "negative_unate"]


@pytest.mark.parametrize("c,related,out", NEG)
@pytest.mark.parametrize("pair", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")])
def test_negative_unate_arc_with_rise_and_fall_swapped_fails(chars, xruns, c, related, out, pair):
    r, f = pair
    for k in CORNERS:
        ch = chars[(c, k)]
        a0 = arc(ch, related, out)
        assert xcheck.rel_diff(a0[r][SI][LI], a0[f][SI][LI]) > 2 * rel(), (c, k, related, out, pair)
        bad = copy.deepcopy(ch)
        a = arc(bad, related, out)
        a[r], a[f] = a[f], a[r]
        assert _compare(c, k, bad, xruns) == {f"{related}->{out} {r}", f"{related}->{out} {f}"}


@pytest.mark.parametrize("c,related,out", [(c, "EV", o) for c in ("omtile_drvs", "omtile_drvd") for o in ("Y", "Ybar")])
def test_energy_rise_and_fall_swapped_fails(chars, xruns, c, related, out):
    """An EV edge switches one output: its two half cycles differ (the output's load is drawn in
    one of them), so swapped energy tables fail."""
    for k in CORNERS:
        bad = copy.deepcopy(chars[(c, k)])
        a = arc(bad, related, out)
        a["rise_energy_fj"], a["fall_energy_fj"] = a["fall_energy_fj"], a["rise_energy_fj"]
        assert _compare(c, k, bad, xruns) == {f"{related}->{out} rise_energy_fj", f"{related}->{out} fall_energy_fj"}


@pytest.mark.parametrize("c,related,out", ARCS)
def test_swapped_sense_fails(chars, xruns, c, related, out):
    for k in CORNERS:
        bad = copy.deepcopy(chars[(c, k)])
        a = arc(bad, related, out)
        a["timing_sense"] = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[a["timing_sense"]]
        assert _compare(c, k, bad, xruns) == {f"{related}->{out} timing_sense"}


@pytest.mark.parametrize("c", DRIVERS)
def test_the_two_arcs_of_one_edge_exchanged_fail(chars, xruns, c):
    """X -> Y's tables filed under X -> Ybar and the reverse: the senses and the delays fail."""
    for k in CORNERS:
        bad = copy.deepcopy(chars[(c, k)])
        y, yb = arc(bad, "X", "Y"), arc(bad, "X", "Ybar")
        for key in xcheck.ENTRIES + ("timing_sense",):
            y[key], yb[key] = yb[key], y[key]
        got = _compare(c, k, bad, xruns)
        assert {"X->Y timing_sense", "X->Ybar timing_sense", "X->Y cell_rise", "X->Ybar cell_rise"} <= got, got


def test_the_arcs_of_two_held_states_exchanged_fail(chars, xruns):
    """EV -> Y's tables (one held state of X) filed under EV -> Ybar (the other) and the reverse.
    Where the two arcs differ by more than twice the tolerance, the exchange fails, naming those
    entries, and nothing but exchanged entries fails. Both drivers' schematics mirror their Y and
    Ybar halves, so the two EV arcs are equal within the tolerance on most entries: there the
    exchange is not detectable and changes no figure (stated, not claimed as caught)."""
    every = {f"EV->{o} {key}" for o in ("Y", "Ybar") for key in xcheck.ENTRIES}
    for c in DRIVERS:
        for k in CORNERS:
            bad = copy.deepcopy(chars[(c, k)])
            y, yb = arc(bad, "EV", "Y"), arc(bad, "EV", "Ybar")
            diff = [key for key in xcheck.ENTRIES if xcheck.rel_diff(y[key][SI][LI], yb[key][SI][LI]) > 2 * rel()]
            for key in xcheck.ENTRIES:
                y[key], yb[key] = yb[key], y[key]
            res = xcheck.compare(bad, xruns[(c, k)]["independent"], cell_table=spec.cell(c))
            assert failed(res) <= every, (c, k, failed(res))
            if diff:
                assert not res["ok"], (c, k, diff)
                assert {f"EV->{o} {key}" for o in ("Y", "Ybar") for key in diff} <= failed(res), (c, k, diff)


@pytest.mark.parametrize("c", DRIVERS)
def test_leakage_min_or_max_for_the_mean_fails(chars, xruns, c):
    for k in CORNERS:
        states = xruns[(c, k)]["independent"]["leakage_states_nw"]
        assert len(states) == 4
        for v in (min(states), max(states)):
            bad = copy.deepcopy(chars[(c, k)])
            bad["leakage_nw"] = v
            assert _compare(c, k, bad, xruns) == {"leakage_nw"}


@pytest.mark.parametrize("c", DRIVERS)
def test_pin_cap_doubled_or_of_the_other_pin_fails(chars, xruns, c):
    for k in CORNERS:
        caps = chars[(c, k)]["pin_cap_ff"]
        for pin in caps:
            bad = copy.deepcopy(chars[(c, k)])
            bad["pin_cap_ff"][pin] = 2 * caps[pin]
            assert _compare(c, k, bad, xruns) == {f"pin_cap_ff {pin}"}
        if xcheck.rel_diff(caps["X"], caps["EV"]) > 2 * rel():
            bad = copy.deepcopy(chars[(c, k)])
            bad["pin_cap_ff"]["X"], bad["pin_cap_ff"]["EV"] = caps["EV"], caps["X"]
            assert _compare(c, k, bad, xruns) == {"pin_cap_ff X", "pin_cap_ff EV"}


def test_missing_arc_fails(chars, xruns):
    bad = copy.deepcopy(chars[("omtile_drvs", "typ")])
    bad["arcs"] = [a for a in bad["arcs"] if (a["related_pin"], a["pin"]) != ("X", "Ybar")]
    assert _compare("omtile_drvs", "typ", bad, xruns) == {"X->Ybar arc"}


def test_waveform_bench_names_the_arc(nets, tmp_path):
    with pytest.raises(SignoffError, match="name the output"):
        xcheck.waveform_bench(nets["omtile_drvs"], "omtile_drvs", "typ", "EV", 30.0, 2.0, tmp_path,
                              spec.cell("omtile_drvs"))
    with pytest.raises(SignoffError, match="drives"):
        xcheck.waveform_bench(nets["omtile_drvs"], "omtile_drvs", "typ", ("X", "Z"), 30.0, 2.0, tmp_path,
                              spec.cell("omtile_drvs"))


@pytest.mark.parametrize("c", DRIVERS)
def test_leakage_doubled_fails(chars, xruns, c):
    for k in CORNERS:
        bad = copy.deepcopy(chars[(c, k)])
        bad["leakage_nw"] = 2 * bad["leakage_nw"]
        assert _compare(c, k, bad, xruns) == {"leakage_nw"}


def _edited(lib: Path, out: Path, pin: str, attr: str, value: float) -> Path:
    """The Liberty with one attribute of one pin set to value (library units)."""
    text = lib.read_text()
    i = text.index(f"pin ({pin})")
    j = text.index(f"{attr} :", i)
    k = text.index(";", j)
    out.write_text(text[:j] + f"{attr} : {value:.6g}" + text[k:])
    return out


@pytest.mark.parametrize("plant", ["max_capacitance_half", "max_capacitance_double", "max_transition_double"])
def test_driver_limits_planted_fail(chars, nets, libs, tmp_path, plant):
    """max_capacitance (the last load index for both drivers: their transitions stay under
    max_transition at every load of the table) halved or doubled, max_transition doubled, on
    one output of the data driver at slow: fails naming that pin's figure alone."""
    c, k, pin = "omtile_drvd", "slow", "Ybar"
    ct = spec.cell(c)
    real = xcheck.liberty_limits(views.parse_liberty(libs[c][k]))
    attr, unit = ("max_capacitance", 1e-3) if plant.startswith("max_capacitance") else ("max_transition", 1e-3)
    key = "max_capacitance_ff" if attr == "max_capacitance" else "max_transition_ps"
    factor = 0.5 if plant.endswith("half") else 2.0
    lib = _edited(libs[c][k], tmp_path / "planted.lib", pin, attr, real[pin][key] * factor * unit)
    res = xcheck.limits_check(chars[(c, k)], nets[c], tmp_path / "run", lib_path=lib, cell_table=ct)
    assert res["verdict"] == "fail"
    assert {n.split(":")[0].split(" (")[0] for n in res["failed"]} == {f"{pin} {attr}"}, res["failed"]


@pytest.mark.parametrize("kind", [None, "restoring_cmos", ""])
def test_a_table_without_a_known_kind_cannot_be_characterised(kind, tmp_path):
    """The conventions come from the cell's kind: a table without one, or with an unknown one,
    cannot be planned, have its leakage states or energy rule, or be written to a Liberty."""
    ct = copy.deepcopy(spec.cell("omtile_drvs"))
    if kind is None:
        del ct["kind"]
    else:
        ct["kind"] = kind
    with pytest.raises(SignoffError, match="kind"):
        xcheck.plan(ct)
    with pytest.raises(KeyError, match="kind"):
        sim.leakage_states(ct)
    with pytest.raises(KeyError, match="kind"):
        sim.energy_sources(ct)
    with pytest.raises(KeyError, match="kind"):
        spec.conventions(ct)


@pytest.mark.parametrize("key", ["header", "texts", "energy_sources", "load_energy", "leakage_states", "arcs"])
def test_conventions_missing_a_key_raise(monkeypatch, key):
    conv = spec.load()["characterisation"]["restoring"]
    monkeypatch.delitem(conv, key)
    with pytest.raises(KeyError):
        spec.conventions(spec.cell("omtile_drvs"))


@pytest.mark.parametrize("key,value", [("energy_sources", "inputs"), ("load_energy", "none"),
                                       ("leakage_states", "some")])
def test_an_unknown_convention_rule_raises(monkeypatch, key, value):
    monkeypatch.setitem(spec.load()["characterisation"]["restoring"], key, value)
    ct = spec.cell("omtile_drvs")
    with pytest.raises(SignoffError, match=key):
        xcheck.plan(ct)
    with pytest.raises(SignoffError, match=key):
        {"energy_sources": lambda: sim.energy_sources(ct),
         "load_energy": lambda: sim.load_energy_j(ct, 1.0, 1.2, True),
         "leakage_states": lambda: sim.leakage_states(ct)}[key]()
