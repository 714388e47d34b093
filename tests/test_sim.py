"""Logic and swing on the extracted PLB at every corner, and the bench plumbing."""
from __future__ import annotations

import shutil

import pytest

from conftest import result
from omtile import spec
from omtile.signoff import logic, sim
from omtile.signoff.kit import SignoffError

SW = spec.load()["swing"]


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
    assert r["vectors"] == 16


def test_swing_limits_are_the_specs():
    assert (SW["high_min"], SW["low_max"]) == (0.9, 0.1)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_digitise_edges(vdd):
    d = sim.Digit(SW["high_min"], SW["low_max"])
    assert d(0.9 * vdd, vdd) == "1"
    assert d(0.9 * vdd - 1e-6, vdd) == "x"
    assert d(0.1 * vdd, vdd) == "0"
    assert d(0.1 * vdd + 1e-6, vdd) == "x"


VEC = [{"phase": "pre"}, {"phase": "eval"}, {"phase": "pre"}, {"phase": "eval"}]


def test_swing_worst_values_on_unequal_inputs_in_both_orders():
    # evaluation 1: O high 1.15, Obar low 0.05; evaluation 2: Obar high 1.10, O low 0.02
    a = [{"O": 0.01, "Obar": 0.03}, {"O": 1.15, "Obar": 0.05}, {"O": 0.02, "Obar": 0.00}, {"O": 0.02, "Obar": 1.10}]
    b = [a[0], a[3], a[2], a[1]]
    for smp in (a, b):
        s = sim.swing_summary(smp, VEC, 1.2)
        assert s["eval_high_min"] == round(1.10 / 1.2, 4)   # lowest high rail, not the highest
        assert s["eval_low_max"] == round(0.05 / 1.2, 4)    # highest low rail, not the lowest
        assert s["pre_max"] == round(0.03 / 1.2, 4)         # highest rail after pre-discharge


@pytest.mark.parametrize("which", ["O", "Obar"])
def test_one_rail_missing_the_swing_fails(which):
    smp = [{"O": 0.0, "Obar": 0.0}, {"O": 1.2, "Obar": 0.0}, {"O": 0.0, "Obar": 0.0}, {"O": 0.0, "Obar": 1.2}]
    bad = [dict(s) for s in smp]
    # the high rail of the evaluation where `which` is high sits just under 0.9 VDD
    k = 1 if which == "O" else 3
    bad[k][which] = 0.9 * 1.2 - 1e-4
    assert sim.swing_summary(smp, VEC, 1.2)["ok"]
    assert not sim.swing_summary(bad, VEC, 1.2)["ok"]
    # and a rail left just above 0.1 VDD after pre-discharge
    bad2 = [dict(s) for s in smp]
    bad2[2][which] = 0.1 * 1.2 + 1e-4
    assert not sim.swing_summary(bad2, VEC, 1.2)["ok"]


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
    shutil.copytree(signoff_build / "pex", b / "pex")
    real = sim.run_logic

    def fake(netlist, cell, corner_name, vectors, run_dir):
        smp = real(netlist, cell, corner_name, vectors, run_dir)
        if corner_name == bad_corner:
            k = next(i for i, v in enumerate(vectors) if v["phase"] == "eval")
            smp[k] = {"O": smp[k]["Obar"], "Obar": smp[k]["O"]}   # one flipped evaluation
        return smp
    monkeypatch.setattr(sim, "run_logic", fake)
    r = flow.Flow(b).step_sim()
    assert r["verdict"] == "fail"
    assert r["corners"][bad_corner]["mismatches"]
    other = "slow" if bad_corner == "typ" else "typ"
    assert not r["corners"][other]["mismatches"]


def test_icarus_model_is_the_reference(signoff_build):
    vec = logic.vectors_all()
    assert len(vec) == 16 and sum(v["phase"] == "pre" for v in vec) == 8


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
    return copy.deepcopy(spec.cell())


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
