"""Balance gate: |C(true) - C(complement)| / max(...) against limits.balance_rel."""
from __future__ import annotations

import pytest

from conftest import result
from omtile import spec
from omtile.signoff import balance
from omtile.signoff.kit import SignoffError

LIM = spec.limits()["balance_rel"]
PAIRS = spec.load()["plb"]["pairs"]
GATED = spec.load()["plb"]["balance_gated"]


def caps(**kw):
    c = {n: 1.0 for pr in PAIRS for n in pr}
    c.update(kw)
    return c


def test_gate_is_o_obar_and_limit_is_the_specs():
    assert GATED == [["O", "Obar"]]
    assert LIM == 0.01


def test_mismatch_uses_the_larger_rail_in_both_orders():
    # 1.0 vs 1.0101: 0.99990 % of the larger (pass), 1.01 % of the smaller (would fail)
    for a, b in ((1.0, 1.0101), (1.0101, 1.0)):
        assert balance.mismatch(a, b) == pytest.approx(0.0101 / 1.0101)
        assert balance.judge(caps(O=a, Obar=b), PAIRS, GATED, LIM)["verdict"] == "pass"


@pytest.mark.parametrize("o,ob", [(1.0, 1.0102), (1.0102, 1.0)])
def test_just_past_fails_on_each_side(o, ob):
    r = balance.judge(caps(O=o, Obar=ob), PAIRS, GATED, LIM)
    assert r["verdict"] == "fail"


@pytest.mark.parametrize("o,ob", [(1.0, 1.0100), (1.0100, 1.0)])
def test_just_inside_passes_on_each_side(o, ob):
    assert balance.judge(caps(O=o, Obar=ob), PAIRS, GATED, LIM)["verdict"] == "pass"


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
