"""Logic and swing on the extracted PLB at every corner, and the bench plumbing."""
from __future__ import annotations

import copy
import json
import shutil

import pytest

from conftest import CELL, result, work
from omtile import spec
from omtile.signoff import logic, sim
from omtile.signoff.kit import SignoffError

P = spec.cell(CELL)
SW = spec.swing(P)


def test_extracted_plb_matches_the_model_at_every_corner(signoff_build):
    r = result(signoff_build, "sim")
    assert r["verdict"] == "pass"
    assert set(r["corners"]) == set(spec.corners()) == {"typ", "slow"}
    for c, d in r["corners"].items():
        assert d["mismatches"] == []
        assert d["swing"]["ok"]
        assert d["swing"]["eval_high_min"] >= SW["high_min"]
        assert d["swing"]["eval_low_max"] <= SW["low_max"]
        assert d["swing"]["pre_max"] <= SW["low_max"]
    assert r["vectors"] == len(logic.vectors_all(P)) == 2 * len(P["eval_codes"]) * 4


def test_swing_limits_are_the_specs():
    assert (SW["high_min"], SW["low_max"]) == (0.9, 0.1)


@pytest.mark.parametrize("corner", list(spec.corners()))
def test_digitise_edges(corner):
    vdd = spec.corners()[corner]["vdd"]
    d = sim.Digit(SW["high_min"], SW["low_max"])
    assert d(SW["high_min"] * vdd, vdd) == "1"
    assert d(SW["high_min"] * vdd - 1e-6, vdd) == "x"
    assert d(SW["low_max"] * vdd, vdd) == "0"
    assert d(SW["low_max"] * vdd + 1e-6, vdd) == "x"


# pre-discharge, an evaluation with O high (A = 1 passed), pre-discharge, one with Obar high
_PRE = {"phase": "pre", **P["predischarge"]}
_CODE = P["eval_codes"][0]                        # S = 0, Sbar = 1: A/Abar passed
VEC = [_PRE, {"phase": "eval", **_CODE, "A": 1, "Abar": 0, "B": 0, "Bbar": 1}, _PRE,
       {"phase": "eval", **_CODE, "A": 0, "Abar": 1, "B": 0, "Bbar": 1}]


def test_swing_worst_values_on_unequal_inputs_in_both_orders():
    # evaluation 1: O high 1.15, Obar low 0.05; evaluation 2: Obar high 1.10, O low 0.02
    a = [{"O": 0.01, "Obar": 0.03}, {"O": 1.15, "Obar": 0.05}, {"O": 0.02, "Obar": 0.00}, {"O": 0.02, "Obar": 1.10}]
    b = [a[0], a[3], a[2], a[1]]
    for smp, vec in ((a, VEC), (b, [VEC[0], VEC[3], VEC[2], VEC[1]])):
        s = sim.swing_summary(smp, vec, 1.2, P)
        assert s["eval_high_min"] == round(1.10 / 1.2, 4)   # lowest high rail, not the highest
        assert s["eval_low_max"] == round(0.05 / 1.2, 4)    # highest low rail, not the lowest
        assert s["pre_max"] == round(0.03 / 1.2, 4)         # highest rail after pre-discharge


EPS = 1e-4   # V: just past a limit


def _clean(vdd: float) -> list[dict]:
    return [{"O": 0.0, "Obar": 0.0}, {"O": vdd, "Obar": 0.0}, {"O": 0.0, "Obar": 0.0}, {"O": 0.0, "Obar": vdd}]


@pytest.mark.parametrize("corner", list(spec.corners()))
@pytest.mark.parametrize("which", ["O", "Obar"])
@pytest.mark.parametrize("figure", ["eval_high_min", "eval_low_max", "pre_max"])
def test_one_rail_just_past_a_swing_limit_fails(corner, which, figure):
    """Each of the three swing limits, on each rail, at each corner's VDD: at the limit passes,
    just past it fails, with every other rail clean. The evaluation where `which` is high is
    step 1 for O and step 3 for Obar; the low rail of the other evaluation is `which`."""
    vdd = spec.corners()[corner]["vdd"]
    hi_k = 1 if which == "O" else 3
    lo_k = 3 if which == "O" else 1
    k, at, past = {
        "eval_high_min": (hi_k, SW["high_min"] * vdd, SW["high_min"] * vdd - EPS),   # high rail just below
        "eval_low_max": (lo_k, SW["low_max"] * vdd, SW["low_max"] * vdd + EPS),      # low rail just above
        "pre_max": (2, SW["low_max"] * vdd, SW["low_max"] * vdd + EPS),              # pre-discharge just above
    }[figure]
    assert sim.swing_summary(_clean(vdd), VEC, vdd, P)["ok"]
    for v, ok in ((at, True), (past, False)):
        smp = _clean(vdd)
        smp[k][which] = v
        s = sim.swing_summary(smp, VEC, vdd, P)
        assert s["ok"] is ok, (figure, which, v, s)
        assert s[figure] == round(v / vdd, 4)


def test_parse_meas_strict():
    assert sim.parse_meas("o_0 = 1.2e+00\nob_0               =  1.000000e-03 \n", ["o_0", "ob_0"]) == {"o_0": 1.2, "ob_0": 0.001}
    with pytest.raises(SignoffError):
        sim.parse_meas("o_0 = 1.2\n", ["o_0", "ob_0"])        # missing
    with pytest.raises(SignoffError):
        sim.parse_meas("o_0 = failed\n", ["o_0"])             # failed
    with pytest.raises(SignoffError):
        sim.parse_meas("o_0 = 1\no_0 = 2\n", ["o_0"])         # twice
    with pytest.raises(SignoffError):
        sim.parse_meas("o_0 = garbage\n", ["o_0"])            # unparsable


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(SignoffError):
        sim.ngspice(["* broken", "V1 a 0 1", "X1 a nosuchcell", ".tran 1p 10p"], tmp_path, "broken")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SignoffError):
        sim.ngspice(["* x", "V1 a 0 1", ".op"], tmp_path, "x")


def test_one_thread_per_run(tmp_path):
    sim.prepare_dir(tmp_path)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize("bad_corner", ["typ", "slow"])
def test_step_fails_when_one_corner_fails(monkeypatch, tmp_path, signoff_build, bad_corner):
    """slow fails while typ passes, and the reverse: the logic step fails either way."""
    from omtile import flow
    b = tmp_path / "b"
    shutil.copytree(work(signoff_build) / "pex", work(b) / "pex")
    real = sim.run_logic

    def fake(netlist, cell, corner_name, vectors, run_dir):
        smp = real(netlist, cell, corner_name, vectors, run_dir)
        if corner_name == bad_corner:
            k = next(i for i, v in enumerate(vectors) if v["phase"] == "eval")
            smp[k] = {"O": smp[k]["Obar"], "Obar": smp[k]["O"]}   # one flipped evaluation
        return smp
    monkeypatch.setattr(sim, "run_logic", fake)
    r = flow.Flow(b, CELL).step_sim()
    assert r["verdict"] == "fail"
    assert r["corners"][bad_corner]["mismatches"]
    other = "slow" if bad_corner == "typ" else "typ"
    assert not r["corners"][other]["mismatches"]


def _protocol_expectation(vec: list[dict]) -> list[dict]:
    """The cell's response written from its table in the spec, not from the model: after
    pre-discharge every output is 0; under an evaluation code each output follows the related
    pin of the table's arc whose hold levels the code sets (for the PLB: O follows A when
    Sbar = 1 and B when S = 1, Obar the complements)."""
    outs = spec.outputs(P)
    codes = [dict(c) for c in P["eval_codes"]]
    out = []
    for v in vec:
        if v["phase"] == "pre":
            out.append({o: "0" for o in outs})
            continue
        assert any(all(v[q] == x for q, x in c.items()) for c in codes)
        # the data arcs (no partner: a select pair switching is not a held code)
        arcs = [a for a in P["arcs"] if "partner" not in a and all(v[q] == x for q, x in a["hold"].items())]
        assert sorted(a["out"] for a in arcs) == sorted(outs), (v, arcs)
        out.append({a["out"]: str(v[a["related"]]) for a in arcs})
    return out


def test_icarus_model_is_the_reference(signoff_build, tmp_path):
    """The logic step's reference is Icarus running the committed Verilog model: a fresh Icarus
    run on the step's vectors equals the protocol's expectation, and the flow's own Icarus run
    (its log under build/cells/<cell>/sim/icarus) printed the same response."""
    vec = logic.vectors_all(P)
    assert len(vec) == 2 * len(P["eval_codes"]) * 4
    assert sum(v["phase"] == "pre" for v in vec) == len(vec) // 2
    got = logic.run_icarus(P, vec, logic.model_path(P), tmp_path / "icarus")
    assert (tmp_path / "icarus" / "logic_tb.log").read_text().count("STEP ") == len(vec)
    assert logic.compare(_protocol_expectation(vec), got) == []
    flow_log = work(signoff_build) / "sim" / "icarus" / "logic_tb.log"
    assert logic.parse_output(flow_log.read_text(), len(vec), spec.outputs(P)) == got


def test_icarus_reference_catches_a_wrong_model(tmp_path):
    """A copy of the model with A and B swapped on the O rail, simulated by Icarus, differs from
    the protocol: the reference is the model's simulated response, not a table."""
    import re
    text = logic.model_path(P).read_text()
    swapped, n = re.subn(r"(assign\s+O\s*=\s*rail\(\s*S\s*,\s*Sbar\s*,\s*)A(\s*,\s*)B(\s*\))", r"\1B\2A\3", text)
    assert n == 1, "the model's O assignment is not rail(S, Sbar, A, B)"
    m = tmp_path / "swapped.v"
    m.write_text(swapped)
    vec = logic.vectors_all(P)
    got = logic.run_icarus(P, vec, m, tmp_path / "icarus")
    assert logic.compare(_protocol_expectation(vec), got)


def test_swing_figures_are_rebuilt_from_waveforms(signoff_build):
    r = result(signoff_build, "xcheck")
    for c in spec.corners():
        assert r["swing"][c]["problems"] == []


def test_swing_compare_catches_each_figure_both_ways():
    from omtile.signoff import xcheck
    good = {"eval_high_min": 0.99, "eval_low_max": 0.01, "pre_max": 0.02}
    assert xcheck.swing_compare(good, dict(good), 0.01) == []
    for k in good:
        for d in (+0.02, -0.02):
            bad = dict(good)
            bad[k] = good[k] + d
            assert len(xcheck.swing_compare(good, bad, 0.01)) == 1
    assert xcheck.swing_compare(good, {"eval_high_min": 0.99}, 0.01)  # missing figures


# ------------------------------------------------------------------------------ characterisation plumbing

import copy  # noqa: E402


def _ct():
    return copy.deepcopy(spec.cell(CELL))


def test_arcs_come_from_the_cell_table():
    ct = _ct()
    arcs = sim.spec_arcs(ct)
    assert arcs is ct["arcs"] and len(arcs) == 12
    groups = sim.arc_groups(ct)
    # four data stimuli (one arc each) and two select stimuli (S/Sbar -> O/Obar, four arcs each)
    assert sorted(len(g) for g in groups) == [1, 1, 1, 1, 4, 4]
    for g in groups:
        if len(g) == 4:
            assert {(a["related"], a["out"]) for a in g} == {("S", "O"), ("S", "Obar"), ("Sbar", "O"), ("Sbar", "Obar")}
            assert len({tuple(sorted(a["hold"].items())) for a in g}) == 1
    # an arc added to the table is characterised: no list of arcs lives in sim
    ct["arcs"] = ct["arcs"][:4]
    assert len(sim.arc_groups(ct)) == 4


@pytest.mark.parametrize("change, match", [
    (lambda a: a.update(out="S"), "not an output"),
    (lambda a: a.update(related="VDD"), "not all inputs"),
    (lambda a: a.update(sense="non_unate"), "sense"),
    (lambda a: a["hold"].update(S=2), "hold"),
    (lambda a: a["hold"].update(A=1), "hold"),          # the switching pin held
    (lambda a: a.pop("when"), "no when"),
])
def test_bad_arc_in_the_table_raises(change, match):
    ct = _ct()
    change(ct["arcs"][0])
    with pytest.raises(SignoffError, match=match):
        sim.spec_arcs(ct)
    ct = _ct()
    ct["arcs"].append(copy.deepcopy(ct["arcs"][1]))
    with pytest.raises(SignoffError, match="twice"):
        sim.spec_arcs(ct)


def test_select_stimulus_is_complementary_with_the_same_slew():
    ct = _ct()
    g = next(g for g in sim.arc_groups(ct) if len(g) == 4)
    src = sim.group_sources(g, 1.2, 80.0)
    rel, par = g[0]["related"], g[0]["partner"]
    pts = lambda s: [float(x) for x in s[4:-1].split()]          # noqa: E731  PWL( t v t v ... )
    r, p = pts(src[rel]), pts(src[par])
    assert r[0::2] == p[0::2]                                   # the same times: same slew, same edges
    assert [v + w for v, w in zip(r[1::2], p[1::2])] == [1.2] * (len(r) // 2)   # complementary
    for pin, v in g[0]["hold"].items():
        assert float(src[pin]) == 1.2 * v


def test_energy_split_among_the_arcs_of_one_edge():
    """Half-cycle energies E1, E2 (J) of a select stimulus: each arc's entry is
    (E - n_out * 0.5 C VDD^2) / n_arcs, filed as rise or fall by the half its output rises in;
    both orders of unequal halves."""
    ct = _ct()
    g = next(g for g in sim.arc_groups(ct) if len(g) == 4)
    vdd, load = 1.2, 2.0
    e_load = 0.5 * load * 1e-15 * vdd * vdd
    t_r, t_f, _ = sim._arc_window()
    for e1, e2 in ((5e-15, 3e-15), (3e-15, 5e-15)):
        m = {"e1_0": e1, "e2_0": e2}
        for k, a in enumerate(g):
            m.update({f"dr0_{k}": 1e-11, f"df0_{k}": 2e-11, f"tr0_{k}": 3e-11, f"tf0_{k}": 4e-11,
                      f"or0_{k}": (t_r if k % 2 else t_f) + 1e-11})
        arcs = sim.group_arcs(g, m, [10.0], [load], vdd)
        for k, a in enumerate(arcs):
            first = (e1 - 2 * e_load) / 4 * 1e15
            second = (e2 - 2 * e_load) / 4 * 1e15
            rise, fall = (first, second) if k % 2 else (second, first)
            assert a["rise_energy_fj"][0][0] == pytest.approx(rise, abs=1e-6)
            assert a["fall_energy_fj"][0][0] == pytest.approx(fall, abs=1e-6)
            assert (a["cell_rise"][0][0], a["cell_fall"][0][0]) == (10.0, 20.0)


def test_pin_cap_deck_states_the_convention(tmp_path):
    """Data pins ramp with their own path ON (the data arc's select code), select pins with the
    other select at VDD; no load on either output."""
    ct = _ct()
    net = tmp_path / "n.spice"
    net.write_text(".SUBCKT " + ct["name"] + " " + " ".join(ct["ports"]) + "\n.ENDS\n")
    corner = spec.corners()["typ"]
    deck, names, pins = sim.pin_cap_deck(net, ct["name"], corner, ct)
    assert pins == ["A", "Abar", "B", "Bbar", "S", "Sbar"]
    assert not [ln for ln in deck if ln.startswith("C")]
    passing = {a["related"]: a["hold"] for a in ct["arcs"] if "partner" not in a}
    for i, p in enumerate(pins):
        want = passing.get(p) or ({"Sbar": 1} if p == "S" else {"S": 1})
        for q, v in want.items():
            assert f"V{q}{i} {q.lower()}{i} 0 {corner['vdd'] * v}" in deck, (p, q)


# ---- the characterised values are judged (the char step can fail) ----------------------------

CHAR_CASES = spec.ROOT / "tests" / "cases" / "views"


def _char_sample() -> dict:
    return json.loads((CHAR_CASES / "char_typ.json").read_text())


def test_char_sample_is_clean():
    assert sim.judge_char(_char_sample()) == []


@pytest.mark.parametrize("kind", sim.DELAY_TABLES)
@pytest.mark.parametrize("side", ["first", "last"])
def test_one_delay_falling_with_load_fails(kind, side):
    """One point of one arc's delay table just past monotone (below its lower-load neighbour
    or above its higher-load neighbour), every other point and arc clean: the judge names it.
    Equal neighbours pass."""
    c = _char_sample()
    arc = c["arcs"][1]
    row = arc[kind][1]
    if side == "first":      # the smallest load's delay just above the next one
        row[0] = row[1]
        assert sim.judge_char(c) == []
        row[0] = row[1] + 1e-3
        where = c["loads_ff"][1]
    else:                    # the largest load's delay just below the one before
        row[-1] = row[-2]
        assert sim.judge_char(c) == []
        row[-1] = row[-2] - 1e-3
        where = c["loads_ff"][-1]
    p = sim.judge_char(c)
    assert len(p) == 1, p
    assert p[0].startswith(f"{arc['related_pin']}->{arc['pin']} {kind} slew {c['slews_ps'][1]} ps")
    assert f"at {where} fF" in p[0]


@pytest.mark.parametrize("value,ok", [(0.0, True), (1e-6, True), (-1e-6, False), (float("nan"), False)])
def test_one_pin_capacitance_at_and_past_zero(value, ok):
    c = _char_sample()
    c["pin_cap_ff"]["Sbar"] = value
    p = sim.judge_char(c)
    assert (p == []) is ok, p
    if not ok:
        assert len(p) == 1 and p[0].startswith("pin Sbar:")


def test_char_step_fails_on_one_bad_point(monkeypatch, tmp_path, signoff_build):
    """The char step over both corners: one corner's characterisation with one bad point fails
    the step, the other corner's problems stay empty."""
    from omtile import flow
    b = tmp_path / "b"
    shutil.copytree(work(signoff_build) / "pex", work(b) / "pex")
    (b / "results" / CELL).mkdir(parents=True)                    # the area, from the gds step
    shutil.copyfile(signoff_build / "results" / CELL / "gds.json", b / "results" / CELL / "gds.json")
    real = {c: json.loads((work(signoff_build) / "char" / f"char_{c}.json").read_text())
            for c in spec.corners()}
    bad_corner = list(spec.corners())[-1]

    def fake(netlist, cell, corner_name, run_dir, area, cell_table=None):
        d = copy.deepcopy(real[corner_name])
        if corner_name == bad_corner:
            d["pin_cap_ff"]["A"] = -d["pin_cap_ff"]["A"]
        return d
    monkeypatch.setattr(sim, "characterise", fake)
    r = flow.Flow(b, CELL).step_char()
    assert r["verdict"] == "fail"
    assert r["problems"][bad_corner] and all(not v for c, v in r["problems"].items() if c != bad_corner)
    monkeypatch.setattr(sim, "characterise", lambda n, cell, c, d, a, cell_table=None: copy.deepcopy(real[c]))
    assert flow.Flow(b, CELL).step_char()["verdict"] == "pass"
