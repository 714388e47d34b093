"""Logic and swing on the extracted PLB at every corner, and the bench plumbing."""
from __future__ import annotations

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
        s = sim.swing_summary(smp, VEC, 1.2, P)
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
    assert sim.swing_summary(smp, VEC, 1.2, P)["ok"]
    assert not sim.swing_summary(bad, VEC, 1.2, P)["ok"]
    # and a rail left just above 0.1 VDD after pre-discharge
    bad2 = [dict(s) for s in smp]
    bad2[2][which] = 0.1 * 1.2 + 1e-4
    assert not sim.swing_summary(bad2, VEC, 1.2, P)["ok"]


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


def test_icarus_model_is_the_reference(signoff_build):
    vec = logic.vectors_all(P)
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
