"""The macro's Liberty (arrays.macro_lib, `make array ... LIB=1`): parity5 drawn, signed off and
characterised on its extraction at both corners of spec [macro_liberty]; every .lib reads back,
OpenSTA reads it with no warning and reports the setup and hold checks and the EV -> output paths,
the separate bench re-simulates the resim arc within the limits. A halved table entry (a modified
copy of the written .lib) fails the re-simulation check naming the arc; a garbled .lib fails
OpenSTA and the reader. The pure parts (worst value, bisection, the cross-check limit, vectors,
the measurement reader, the port connection) are tested on small inputs."""
from __future__ import annotations

import copy
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import KIT, ROOT, array_case
from omtile import spec
from omtile.arrays import array_sim
from omtile.arrays import macro_lib as ml
from omtile.signoff.kit import SignoffError

CASE = {"expr": "a ^ b ^ c ^ d ^ e", "order": "a,b,c,d,e", "name": "parity5"}
TOP = "parity5_array"


# ---- the parity5 macro, characterised once ---------------------------------------------------

@pytest.fixture(scope="module")
def p5(arrays_build) -> dict:
    """parity5 characterised once a session (conftest arrays_build: python -m omtile.arrays.report,
    --sim and --liberty, so at the phases the re-simulation derives)."""
    c = array_case(arrays_build, CASE["name"])
    out, r = c["out"], c["res"]
    lb = out / "liberty" / f"{TOP}_liberty.json"
    full = json.loads(lb.read_text()) if lb.is_file() else {}
    chars = {k: json.loads((out / "liberty" / f"{TOP}_{spec.corners()[k]['liberty']}.json").read_text())
             for k in spec.load()["macro_liberty"]["corners"]
             if (out / "liberty" / f"{TOP}_{spec.corners()[k]['liberty']}.json").is_file()}
    return {"proc": c["proc"], "res": r, "lib": full, "chars": chars, "out": out}


def test_parity5_liberty_passes(p5):
    p, r = p5["proc"], p5["res"]
    assert r, p.stdout[-3000:] + p.stderr[-3000:]
    assert r["verdict"] == "pass" and r["liberty"]["verdict"] == "pass", r.get("causes")
    corners = spec.load()["macro_liberty"]["corners"]
    assert sorted(p5["lib"]["corners"]) == sorted(corners) == sorted(p5["chars"])
    for c, x in p5["lib"]["corners"].items():
        assert Path(x["liberty"]).name == f"{TOP}_{spec.corners()[c]['liberty']}.lib"
        assert x["read_back"] == [] and x["resim"]["verdict"] == "pass" and x["sta"]["verdict"] == "pass"


def test_parity5_liberty_content(p5):
    from omtile.signoff.views import parse_liberty
    lo = p5["res"]["layout"]
    m = spec.load()["macro_liberty"]
    for c, x in p5["lib"]["corners"].items():
        lib = parse_liberty(Path(x["liberty"]), [TOP])
        assert lib["args"] == [f"omtile_{TOP}_{spec.corners()[c]['liberty']}"]
        cell = next(g for g in lib["groups"] if g["type"] == "cell")
        assert cell["attrs"]["area"] == pytest.approx(lo["width_um"] * lo["height_um"], rel=1e-5)
        pins = {g["args"][0]: g for g in cell["groups"] if g["type"] == "pin"}
        assert sorted(pins) == sorted(["EV", "a", "b", "c", "d", "e", "parity5", "parity5_bar"])
        assert pins["EV"]["attrs"]["clock"] == "true"
        for q in "abcde":
            kinds = sorted(t["attrs"]["timing_type"] for t in pins[q]["groups"] if t["type"] == "timing")
            assert kinds == ["hold_falling", "setup_rising"]
            assert all(t["attrs"]["related_pin"] == "EV" for t in pins[q]["groups"] if t["type"] == "timing")
            assert pins[q]["attrs"]["capacitance"] > 0
        for r_ in ("parity5", "parity5_bar"):
            ts = {t["attrs"]["timing_type"]: sorted(g["type"] for g in t["groups"])
                  for t in pins[r_]["groups"] if t["type"] == "timing"}
            assert ts == {"rising_edge": ["cell_rise", "rise_transition"],
                          "falling_edge": ["cell_fall", "fall_transition"]}
            t = ml.arc_table(lib, TOP, r_, "cell_rise")
            assert t["index_1"] == pytest.approx([v * 1e-3 for v in m["slews_ps"]])
            assert t["index_2"] == pytest.approx([v * 1e-3 for v in m["loads_ff"]])
        # the vectors run are named in the header; each table's worst vector beside it
        text = Path(x["liberty"]).read_text()
        for v in p5["chars"][c]["vectors"]:
            assert f"{v} (" in text
        assert "the vector of each entry" in text and "Left out of this model" in text


def test_parity5_worst_vector_is_the_largest_of_the_bench_rows(p5):
    for c, ch in p5["chars"].items():
        for a in ch["arcs"]:
            for key in ("cell_rise", "cell_fall"):
                for si in range(len(ch["slews_ps"])):
                    for li in range(len(ch["loads_ff"])):
                        rows = [x for x in ch["bench_rows"][f"{si},{li}"] if x["rail"] == a["pin"]]
                        assert len(rows) == spec.load()["macro_liberty"]["vectors_per_rail"]
                        best = max(rows, key=lambda x: x[key])
                        assert a[key][si][li] == pytest.approx(best[key], abs=1e-3)
                        assert a[key + "_vector"][si][li] == best["vector"]


def test_parity5_setup_hold_every_input_both_edges(p5):
    for c, ch in p5["chars"].items():
        assert ch["unconstrained_inputs"] == [] and ch["constrained_inputs"] == list("abcde")
        for q in "abcde":
            for kind in ("setup_rising", "hold_falling"):
                for edge in ("rise", "fall"):
                    r = ch["constraints"][q][kind][edge]
                    tr = r["trace"]
                    assert len(tr) == 2 + spec.load()["macro_liberty"]["bisect_steps"]
                    assert tr[0][1] is True and tr[1][1] is False
                    assert r["value_ps"] == min(x for x, ok in tr if ok)


def test_parity5_sta_reports_every_check_and_arc(p5):
    for c, x in p5["lib"]["corners"].items():
        sl = x["sta"]["slacks"]
        want = {f"{k} {q}" for k in ("setup", "hold") for q in "abcde"}
        want |= {f"EV -> {r} {e}" for r in ("parity5", "parity5_bar") for e in ("rise", "fall")}
        assert set(sl) == want


def _halve_entry(text: str, rail: str, key: str, si: int, li: int) -> str:
    """The text with entry [si][li] of the EV -> rail table `key` halved."""
    lines = text.splitlines()
    pin = next(i for i, ln in enumerate(lines) if ln.strip() == f"pin ({rail}) {{")
    start = next(i for i in range(pin, len(lines)) if lines[i].strip().startswith(f"{key} ("))
    row = start + 2 + si
    vals = re.search(r'"([^"]*)"', lines[row]).group(1).split(", ")
    vals[li] = f"{float(vals[li]) / 2:.6g}"
    lines[row] = re.sub(r'"[^"]*"', '"' + ", ".join(vals) + '"', lines[row])
    return "\n".join(lines) + "\n"


def test_halved_entry_fails_the_resim_check_naming_the_arc(p5, tmp_path):
    si, li = spec.load()["macro_liberty"]["resim_point"]
    for c, x in p5["lib"]["corners"].items():
        bench = x["resim"]["bench"]
        assert ml.resim_compare(Path(x["liberty"]), TOP, bench)["verdict"] == "pass"
        bad = tmp_path / Path(x["liberty"]).name
        bad.write_text(_halve_entry(Path(x["liberty"]).read_text(), bench["rail"], "cell_rise", si, li))
        r = ml.resim_compare(bad, TOP, bench)
        assert r["verdict"] == "fail" and len(r["problems"]) == 1
        assert "arc EV -> parity5 (rising_edge) cell_rise" in r["problems"][0]
        assert r["rows"]["rise_transition"]["ok"] and not r["rows"]["cell_rise"]["ok"]


def test_garbled_liberty_fails_sta_and_the_reader(p5, tmp_path):
    x = p5["lib"]["corners"]["typ"]
    ch = p5["chars"]["typ"]
    bad = tmp_path / Path(x["liberty"]).name
    bad.write_text(Path(x["liberty"]).read_text().replace("timing_type : rising_edge;", "timing_type : rising_edge", 1)
                   .replace("clock : true;", "clock : true; }", 1))
    r = ml.sta_check(bad, ch, tmp_path / "sta")
    assert r["verdict"] == "fail" and r["problems"]
    with pytest.raises(SignoffError):
        ml.read_back(bad, ch)
    r = ml.sta_check(tmp_path / "none.lib", ch, tmp_path / "sta")
    assert r["verdict"] == "fail" and "Liberty missing" in r["problems"][0]


# ---- small inputs, no array ------------------------------------------------------------------

def synthetic_char(corner: str = "typ") -> dict:
    """A characterisation dict of a 2-input macro with made-up, distinct numbers."""
    m = spec.load()["macro_liberty"]
    cc = spec.corners()[corner]
    n, k = len(m["slews_ps"]), len(m["loads_ff"])

    def tab(base):
        return [[base + 10.0 * i + 100.0 * j for j in range(k)] for i in range(n)]

    def vt(v):
        return [[v] * k for _ in range(n)]
    arcs = []
    for r, v in (("f", 1), ("f_bar", 0)):
        arcs.append({"pin": r, "related_pin": "EV", "cell_rise": tab(1000.0), "rise_transition": tab(900.0),
                     "cell_fall": tab(400.0), "fall_transition": tab(120.0), "cell_rise_vector": vt(v),
                     "rise_transition_vector": vt(v), "cell_fall_vector": vt(v), "fall_transition_vector": vt(v),
                     "vectors": [v]})
    cons = {q: {kind: {e: {"value_ps": val + (5.0 if e == "fall" else 0.0)} for e in ("rise", "fall")}
                for kind, val in (("setup_rising", 60.0), ("hold_falling", -150.0))} for q in ("a", "b")}
    return {"cell": "f_array", "corner": corner, "process": cc["lib"], "vdd": cc["vdd"], "temp": cc["temp"],
            "liberty_name": cc["liberty"], "area_um2": 100.5, "slews_ps": list(m["slews_ps"]),
            "loads_ff": list(m["loads_ff"]), "inputs": ["a", "b"], "outputs": ["f"], "rails": ["f", "f_bar"],
            "pin_cap_ff": {"a": 3.0, "b": 3.1, "EV": 12.0}, "arcs": arcs, "constraints": cons,
            "constrained_inputs": ["a", "b"], "unconstrained_inputs": [], "vectors": [1, 0],
            "phases": ml.phases(), "constraint_bench": dict(m["constraint"]), "problems": []}


def test_worst_value_and_its_vector_in_both_orders():
    s = [(3, 10.0), (7, 12.5), (1, 11.0)]
    assert ml.worst(s) == (12.5, 7)
    assert ml.worst(list(reversed(s))) == (12.5, 7)
    assert ml.worst([(4, 2.0), (9, 1.0)]) == (2.0, 4) and ml.worst([(9, 1.0), (4, 2.0)]) == (2.0, 4)
    with pytest.raises(SignoffError, match="no vector"):
        ml.worst([], "x")
    with pytest.raises(SignoffError, match="vector 2"):
        ml.worst([(1, 1.0), (2, float("nan"))], "x")


def test_tables_take_the_worst_vector_per_entry_in_both_orders():
    m = spec.load()["macro_liberty"]
    n, k = len(m["slews_ps"]), len(m["loads_ff"])

    def row(v, rail, d):
        return {"vector": v, "rail": rail, "cell_rise": d, "rise_transition": d + 1, "cell_fall": 2 * d,
                "fall_transition": 3.0}
    for flip in (False, True):
        jobs = []
        for si in range(n):
            for li in range(k):
                rows = [row(5, "f", 100.0 + 30.0 * si), row(9, "f", 120.0 + li), row(2, "f_bar", 50.0)]
                jobs.append({"corner": "typ", "si": si, "li": li, "rows": rows[::-1] if flip else rows})
        f = ml.tables(jobs, ["f", "f_bar"], n, k, ["a"])
        fa = f[0]
        for si in range(n):
            for li in range(k):
                want = max((100.0 + 30.0 * si, 5), (120.0 + li, 9))
                assert (fa["cell_rise"][si][li], fa["cell_rise_vector"][si][li]) == want
        assert {fa["cell_rise_vector"][0][0], fa["cell_rise_vector"][n - 1][0]} == {9, 5}
        assert fa["vectors"] == [5, 9] and f[1]["vectors"] == [2]
        assert f[1]["cell_fall"][0][0] == 100.0 and f[1]["cell_fall_vector"][0][0] == 2


def test_bisection_finds_the_least_passing_offset_and_checks_its_bracket():
    thr = 137.0
    val, trace = ml.bisect(lambda x: x >= thr, -1000.0, 1000.0, 7, "t")
    assert thr <= val <= thr + 2000.0 / 2 ** 7 and len(trace) == 9
    assert trace[0] == (1000.0, True) and trace[1] == (-1000.0, False)
    with pytest.raises(SignoffError, match="must pass"):
        ml.bisect(lambda x: x >= 2000.0, -1000.0, 1000.0, 7, "t")
    with pytest.raises(SignoffError, match="must fail"):
        ml.bisect(lambda x: x >= -2000.0, -1000.0, 1000.0, 7, "t")


@pytest.mark.parametrize("lib_ps", [1000.0, 20.0])      # the relative limit, then the absolute one
def test_resim_check_at_the_limit_each_side(tmp_path, lib_ps):
    lim = spec.limits()
    ch = synthetic_char()
    si, li = spec.load()["macro_liberty"]["resim_point"]
    for a in ch["arcs"]:
        a["cell_rise"][si][li] = lib_ps
    lib = ml.write_liberty(ch, tmp_path)
    tr = ch["arcs"][0]["rise_transition"][si][li]
    d = max(lim["resim_rel"] * lib_ps, lim["resim_abs_ps"])
    eps = 1e-3
    for sim_ps, ok in ((lib_ps + d - eps, True), (lib_ps + d + eps, False),
                       (lib_ps - d + eps, True), (lib_ps - d - eps, False)):
        bench = {"rail": "f", "slew_ps": ch["slews_ps"][si], "load_ff": ch["loads_ff"][li],
                 "cell_rise": sim_ps, "rise_transition": tr}
        r = ml.resim_compare(lib, "f_array", bench)
        assert (r["verdict"] == "pass") is ok, (sim_ps, r)
        if not ok:
            assert len(r["problems"]) == 1 and "arc EV -> f (rising_edge) cell_rise" in r["problems"][0]


def test_synthetic_liberty_reads_back_and_opensta_reads_it_silently(tmp_path):
    ch = synthetic_char()
    lib = ml.write_liberty(ch, tmp_path)
    assert ml.read_back(lib, ch) == []
    r = ml.sta_check(lib, ch, tmp_path / "sta")
    assert r["verdict"] == "pass", r["problems"]
    assert set(r["slacks"]) == {"setup a", "hold a", "setup b", "hold b", "EV -> f rise", "EV -> f fall",
                                "EV -> f_bar rise", "EV -> f_bar fall"}


def test_one_entry_changed_is_named_by_the_read_back(tmp_path):
    ch = synthetic_char()
    lib = ml.write_liberty(ch, tmp_path)
    lib.write_text(_halve_entry(lib.read_text(), "f_bar", "cell_fall", 1, 2))
    probs = ml.read_back(lib, ch)
    assert len(probs) == 1 and "EV->f_bar cell_fall[1][2]" in probs[0]


def test_one_input_without_its_setup_is_named_by_the_sta_check(tmp_path):
    ch = synthetic_char()
    text = ml.liberty_text(ch)
    # drop the setup_rising group of input b only
    lines = text.splitlines()
    pb = lines.index("    pin (b) {")
    s = next(i for i in range(pb, len(lines)) if "timing_type : setup_rising;" in lines[i]) - 2
    e = next(i for i in range(s, len(lines)) if lines[i] == "      }")
    lib = tmp_path / ml.lib_filename(ch)
    lib.write_text("\n".join(lines[:s] + lines[e + 1:]) + "\n")
    r = ml.sta_check(lib, ch, tmp_path / "sta")
    assert r["verdict"] == "fail"
    assert [q for q in r["problems"] if "input" in q] and all("input b" in q for q in r["problems"]), r["problems"]


def test_writer_refuses_bad_characterisation():
    ch = synthetic_char()
    bad = copy.deepcopy(ch)
    bad["arcs"][0]["cell_rise"][0][0] = float("nan")
    with pytest.raises(SignoffError, match="EV->f cell_rise"):
        ml.liberty_text(bad)
    bad = copy.deepcopy(ch)
    del bad["pin_cap_ff"]["EV"]
    with pytest.raises(SignoffError, match="pin EV"):
        ml.liberty_text(bad)
    bad = copy.deepcopy(ch)
    bad["constraints"]["a"]["hold_falling"]["fall"]["value_ps"] = None
    with pytest.raises(SignoffError, match="a hold_falling fall"):
        ml.liberty_text(bad)
    bad = copy.deepcopy(ch)
    del bad["vectors"]
    with pytest.raises(SignoffError, match="vectors"):
        ml.liberty_text(bad)


def test_missing_or_garbled_liberty_cannot_be_read(tmp_path):
    ch = synthetic_char()
    with pytest.raises(SignoffError):
        ml.read_back(tmp_path / "none.lib", ch)
    lib = ml.write_liberty(ch, tmp_path)
    lib.write_text(lib.read_text().replace("values (", "values ((", 1))
    with pytest.raises(SignoffError):
        ml.read_back(lib, ch)
    with pytest.raises(SignoffError):
        ml.resim_compare(lib, "f_array", {"rail": "f", "slew_ps": 100.0, "load_ff": 4.0, "cell_rise": 1.0,
                                          "rise_transition": 1.0})


def test_arc_vectors_raise_each_rail_and_refuse_a_constant():
    from omtile.mapping.expr import from_expr
    funcs, order = from_expr("a ^ b ^ c", ["a", "b", "c"], 8, "f")
    v = ml.arc_vectors(funcs, order, 2, 1)
    assert v == ml.arc_vectors(funcs, order, 2, 1) and len(v) == 4 and len(set(v)) == 4
    ups = [ml.rising_rail("f", ml.values(funcs, order, x)["f"]) for x in v]
    assert sorted(ups) == ["f", "f", "f_bar", "f_bar"]
    funcs, order = from_expr("a & !a", ["a"], 8, "g")
    with pytest.raises(SignoffError, match="g"):
        ml.arc_vectors(funcs, order, 1, 1)


def test_measurement_reader():
    text = "d_0 = 1.5e-09\nw_0 = failed\n"
    assert ml.parse_meas_tolerant(text, ["d_0", "w_0"]) == {"d_0": 1.5e-09, "w_0": None}
    with pytest.raises(SignoffError, match="missing"):
        ml.parse_meas_tolerant(text, ["d_0", "v_0"])
    with pytest.raises(SignoffError, match="twice"):
        ml.parse_meas_tolerant(text + "d_0 = 2e-9\n", ["d_0"])


def test_arc_results_refuse_a_crossing_outside_its_phase():
    ph = ml.phases()
    tl = ml.arc_timeline(1, ph)
    r0, f0 = tl["rise"][0], tl["fall"][0]
    m = {"evr0": r0 + 5e-11, "evf0": f0 + 5e-11, "r20_0_0": r0 + 5e-10, "r50_0_0": r0 + 1e-9, "r80_0_0": r0 + 1.5e-9,
         "f80_0_0": f0 + 3e-10, "f50_0_0": f0 + 4e-10, "f20_0_0": f0 + 5e-10, "hi_0_0": 1.19, "lo_0_0": 0.0,
         "we_0_0": 0.0, "wme_0_0": 0.01, "wmp_0_0": 0.2}
    plan = [{"k": 0, "vector": 1, "out": "f", "rail": "f", "other": "f_bar", "tag": "0_0"}]
    rows, probs = ml.arc_results(m, plan, [1], ph, 1.2, "t", ["a"])
    assert probs == [] and rows[0]["cell_rise"] == pytest.approx(950.0) and rows[0]["cell_fall"] == pytest.approx(350.0)
    late = dict(m, r80_0_0=f0 + 1e-10)
    with pytest.raises(SignoffError, match="inside the evaluation phase"):
        ml.arc_results(late, plan, [1], ph, 1.2, "t", ["a"])
    gone = dict(m, f50_0_0=None)
    with pytest.raises(SignoffError, match="f50 failed"):
        ml.arc_results(gone, plan, [1], ph, 1.2, "t", ["a"])
    low = dict(m, hi_0_0=1.0)
    rows, probs = ml.arc_results(low, plan, [1], ph, 1.2, "t", ["a"])
    assert len(probs) == 1 and "vector 1 (a=1): f at 0.833 VDD at the end of evaluation" in probs[0]


def test_instance_needs_every_port_and_the_netlist(tmp_path):
    net = tmp_path / "x.spice"
    net.write_text(".SUBCKT m_array EV a f f_bar VDD VSS\n+ $5\n.ENDS\n")
    ports = {"inputs": {"a": ["a"]}, "phase": ["EV"], "constants": {}, "outputs": ["f", "f_bar"],
             "supplies": {"VDD": ["VDD"], "VSS": ["VSS"]}}
    nodes = ml._nodes(["a"], ["f", "f_bar"])
    assert array_sim.instance_line(net, "m_array", ports, nodes) == "X1 ev x_a o_f o_f_bar vdd 0 nc_0 m_array"
    bad = copy.deepcopy(ports)
    bad["inputs"]["a"] = ["in_a_r0"]
    with pytest.raises(SignoffError, match="lacks the ports"):
        array_sim.instance_line(net, "m_array", bad, nodes)
    with pytest.raises(SignoffError, match="no port"):
        array_sim.instance_line(net, "m_array", ports, ml._nodes(["a", "b"], ["f", "f_bar"]))
    with pytest.raises(SignoffError, match="not found"):
        array_sim.instance_line(net, "other_array", ports, nodes)
    with pytest.raises(SignoffError, match="missing"):
        ml.characterise(tmp_path / "none.spice", "m_array", {"inputs": ["a"], "outputs": {"f": 0}}, [], ports, 1.0,
                        tmp_path / "w")


def test_macro_lib_holds_no_spec_number():
    """The bench numbers are read from spec [macro_liberty]: no float literal of the module is one
    of them (its integer literals are indices and digit counts; its powers of ten unit factors)."""
    import io
    import tokenize
    m = spec.load()["macro_liberty"]
    values = [m["pre_ns"], m["eval_ns"], m["x_switch"], m["start_ps"], m["step_ps"], m["setup_pushout"],
              m["pincap_window_ns"], m["sta_load_ff"], *m["slews_ps"], *m["loads_ff"], *m["constraint"].values(),
              m["rshunt_ohm"]]
    src = (ROOT / "src" / "omtile" / "arrays" / "macro_lib.py").read_text()
    floats = [float(t.string) for t in tokenize.generate_tokens(io.StringIO(src).readline)
              if t.type == tokenize.NUMBER and ("." in t.string or "e" in t.string.lower())]
    unit = {10.0 ** k for k in range(-15, 16)}          # unit factors (1e-12, 1e3, ...) are not bench numbers
    assert [v for v in values if v in floats and v != 0 and abs(v) not in unit] == []
    strs = [t.string for t in tokenize.generate_tokens(io.StringIO(src).readline) if t.type == tokenize.STRING]
    assert not [x for x in strs if x in ('"typ"', '"slow"', "'typ'", "'slow'")]


def test_pool_keeps_the_order_and_stops_at_the_first_error():
    assert ml.run_pool([3, 1, 2], lambda x: x * 10, 2) == [30, 10, 20]
    ran = []

    def fn(x):
        ran.append(x)
        if x == 0:
            raise SignoffError("job 0 cannot run")
        time.sleep(0.02)
        return x
    with pytest.raises(SignoffError, match="job 0"):
        ml.run_pool(list(range(200)), fn, 1)
    assert len(ran) < 20


def test_read_back_names_a_changed_constraint_or_capacitance(tmp_path):
    ch = synthetic_char()
    lib = ml.write_liberty(ch, tmp_path)
    text = lib.read_text()
    lib.write_text(text.replace('values ("-0.145");', 'values ("-0.0725");', 1))
    probs = ml.read_back(lib, ch)
    assert len(probs) == 1 and "pin a hold_falling fall_constraint" in probs[0]
    lib.write_text(text.replace("capacitance : 0.0031;", "capacitance : 0.0062;", 1))
    probs = ml.read_back(lib, ch)
    assert len(probs) == 1 and "pin b capacitance" in probs[0]


def test_phases_from_the_spec_or_given():
    m = spec.load()["macro_liberty"]
    assert ml.phases() == {"pre_ns": m["pre_ns"], "eval_ns": m["eval_ns"]}
    assert ml.phases({"eval_ns": 7.5}) == {"pre_ns": m["pre_ns"], "eval_ns": 7.5}
    with pytest.raises(SignoffError, match="neither"):
        ml.phases({"typ": 3.0})
    with pytest.raises(SignoffError, match="positive"):
        ml.phases({"pre_ns": 0.0})


def test_constraint_brackets_are_the_cycle():
    ph = {"pre_ns": 3.0, "eval_ns": 7.0}
    assert ml.setup_bracket(ph) == (-7000.0, 3000.0)
    assert ml.hold_bracket(ph) == (-7000.0, 0.0)
