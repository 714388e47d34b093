"""Balance gate: |C(true) - C(complement)| / max(...) against limits.balance_rel."""
from __future__ import annotations

import pytest

from conftest import CELL, result
from omtile import spec
from omtile.signoff import balance
from omtile.signoff.kit import SignoffError

LIM = spec.limits()["balance_rel"]
PAIRS = spec.cell(CELL)["pairs"]
GATED = spec.cell(CELL)["balance_gated"]


def caps(**kw):
    c = {n: 1.0 for pr in PAIRS for n in pr}
    c.update(kw)
    return c


def test_gate_is_o_obar_and_limit_is_the_specs():
    assert GATED == [["O", "Obar"]]
    assert LIM == spec.load()["limits"]["balance_rel"]


def _larger(f: float) -> float:
    """The larger rail (the smaller is 1.0) whose mismatch, of the larger, is f x the limit."""
    return 1.0 / (1.0 - f * LIM)


def test_mismatch_uses_the_larger_rail_in_both_orders():
    # the larger rail 1 / (1 - 0.995 LIM): 0.995 LIM of the larger (pass), above LIM of the
    # smaller (would fail)
    big = _larger(0.995)
    assert (big - 1.0) / 1.0 > LIM
    for a, b in ((1.0, big), (big, 1.0)):
        assert balance.mismatch(a, b) == pytest.approx(0.995 * LIM)
        assert balance.judge(caps(O=a, Obar=b), PAIRS, GATED, LIM)["verdict"] == "pass"


@pytest.mark.parametrize("larger", ["O", "Obar"])
def test_just_past_fails_on_each_side(larger):
    r = balance.judge(caps(**{larger: _larger(1.01)}), PAIRS, GATED, LIM)
    assert r["verdict"] == "fail"


@pytest.mark.parametrize("larger", ["O", "Obar"])
def test_just_inside_passes_on_each_side(larger):
    assert balance.judge(caps(**{larger: _larger(0.99)}), PAIRS, GATED, LIM)["verdict"] == "pass"


def test_ungated_pair_miss_is_listed_not_failed():
    r = balance.judge(caps(S=1.1, Sbar=1.0), PAIRS, GATED, LIM)
    assert r["verdict"] == "pass" and r["listed"] == [["S", "Sbar"]]


def test_only_obar_missing_or_only_o_missing():
    with pytest.raises(SignoffError):
        balance.judge({k: v for k, v in caps().items() if k != "Obar"}, PAIRS, GATED, LIM)
    with pytest.raises(SignoffError):
        balance.judge({k: v for k, v in caps().items() if k != "O"}, PAIRS, GATED, LIM)


def test_zero_capacitance_fails():
    with pytest.raises(SignoffError):
        balance.mismatch(0.0, 0.0)


def test_real_plb(signoff_build):
    r = result(signoff_build, "balance")
    assert r["verdict"] == "pass"
    o = next(x for x in r["pairs"] if x["pair"] == ["O", "Obar"])
    assert o["ok"] and o["c_ff"][0] > 0.1


def test_every_listed_miss_is_in_the_unmet_file(signoff_build):
    from omtile import unmet
    ids = {r["id"] for r in unmet.rows()}
    for f in unmet.findings(signoff_build):
        assert f["id"] in ids, f


NETLIST = """.SUBCKT cell O Obar VSS
X1 O Obar VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07
C1 O VSS 0.30f
C2 O Obar 0.05f
C3 Obar VSS 0.32f
C4 \\$9 O 0.02f
.ENDS cell
"""


def test_simulated_net_cap_rebuilds_the_sums(tmp_path):
    from omtile.signoff import pex
    p = tmp_path / "n.spice"
    p.write_text(NETLIST)
    parsed = pex.parse_netlist(p, "cell")["net_cap_ff"]
    simc = balance.simulated_net_cap(p, "cell", ["O", "Obar"], tmp_path / "run")
    assert simc["O"] == pytest.approx(0.37, rel=2e-3) and simc["Obar"] == pytest.approx(0.37, rel=2e-3)
    assert balance.crosscheck(parsed, simc, spec.limits()["crosscheck_rel"]) == []


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_net_cap_crosscheck_catches_a_factor_of_two(factor):
    rel = spec.limits()["crosscheck_rel"]
    simc = {"O": 0.39, "Obar": 0.39}
    parsed = {"O": 0.39 * factor, "Obar": 0.39}
    assert balance.crosscheck(parsed, simc, rel) == ["O"]
    parsed = {"O": 0.39, "Obar": 0.39 * factor}
    assert balance.crosscheck(parsed, simc, rel) == ["Obar"]


def test_balance_figures_are_crosschecked(signoff_build):
    r = result(signoff_build, "balance")
    assert r["crosscheck"]["failed"] == []
    assert set(r["crosscheck"]["simulated_ff"]) == {n for pr in PAIRS for n in pr}


def test_net_cap_simulation_refuses_garbled_input(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text(NETLIST.replace(".SUBCKT cell", ".SUBCKT other"))
    with pytest.raises(SignoffError):
        balance.simulated_net_cap(p, "cell", ["O"], tmp_path / "r1")
    p.write_text(NETLIST.replace("C1 O VSS 0.30f", "C1 O VSS"))
    with pytest.raises(SignoffError):
        balance.simulated_net_cap(p, "cell", ["O"], tmp_path / "r2")
    p.write_text(NETLIST)
    with pytest.raises(SignoffError):
        balance.simulated_net_cap(p, "cell", ["NOPE"], tmp_path / "r3")
