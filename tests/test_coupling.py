"""Balance step, couplings: each coupling capacitance against its image under the true/complement
swap (src/omtile/signoff/balance.py judge_couplings), at spec limits.coupling_image_rel, and its
rebuild by simulation (simulated_caps, crosscheck_couplings) at limits.crosscheck_rel.

The cases are netlists written as SPICE in tests/cases/balance/ (pairs.spice: three pairs;
internal.spice: a driver-like cell with internal nets, the ground node 0 and the substrate);
each test sets their fields."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from conftest import CELL, ROOT, result
from omtile import spec, unmet
from omtile.signoff import balance, pex
from omtile.signoff.kit import SignoffError

CASES = ROOT / "tests" / "cases" / "balance"
LIM = spec.limits()["coupling_image_rel"]
XREL = spec.limits()["crosscheck_rel"]
OWN = [balance.GROUND, *balance.substrate_nets()]

# the table of the cell of pairs.spice (a cell table as in the spec)
PAIRS_CELL = {"name": "cell", "ports": ["O", "Obar", "S", "Sbar", "A", "Abar", "VDD", "VSS"],
              "pairs": [["O", "Obar"], ["S", "Sbar"], ["A", "Abar"]], "balance_gated": [["O", "Obar"]]}
PAIRS_BASE = {"O_VSS": 0.30, "Obar_VSS": 0.30, "S_VSS": 0.50, "Sbar_VSS": 0.50,
              "O_S": 0.04, "Obar_Sbar": 0.04, "O_Sbar": 0.03, "Obar_S": 0.03,
              "A_S": 0.02, "Abar_Sbar": 0.02, "A_Sbar": 0.01, "Abar_S": 0.01}
DRV_CELL = {"name": "drv", "ports": ["X", "EV", "Y", "Ybar", "VDD", "VSS"], "pairs": [["Y", "Ybar"]],
            "balance_gated": [["Y", "Ybar"]], "images": {"$3": "$4"}}
DRV_BASE = {"n4_Ybar": 0.02, "n7_Y": None, "Y_gnd": 0.01}


def write_case(tmp_path: Path, name: str, fields: dict) -> Path:
    """The case with its fields set; a line whose field is None is dropped."""
    out = []
    for ln in (CASES / name).read_text().splitlines():
        m = re.search(r"\{(\w+)\}", ln)
        if m and not ln.startswith("*"):
            v = fields[m.group(1)]
            if v is None:
                continue
            ln = ln.replace(m.group(0), repr(float(v)))
        out.append(ln)
    p = tmp_path / name
    p.write_text("\n".join(out) + "\n")
    return p


def judged(tmp_path: Path, name: str = "pairs.spice", table: dict = PAIRS_CELL, **fields) -> dict:
    base = PAIRS_BASE if name == "pairs.spice" else DRV_BASE
    p = write_case(tmp_path, name, {**base, **fields})
    net = pex.parse_netlist(p, table["name"])
    return balance.judge_couplings(net["coupling_ff"], net["net_cap_ff"], table, LIM, OWN)


def row(r: dict, a: str, b: str) -> dict:
    hits = [x for x in r["rows"] if {tuple(x["coupling"]), tuple(x["image"])} & {(a, b), (b, a)}]
    assert len(hits) == 1, (a, b, r["rows"])
    return hits[0]


def totals(tmp_path: Path, **fields) -> dict:
    p = write_case(tmp_path, "pairs.spice", {**PAIRS_BASE, **fields})
    return pex.parse_netlist(p, "cell")["net_cap_ff"]


def test_limit_is_the_specs_and_positive():
    assert 0 < LIM == spec.load()["limits"]["coupling_image_rel"]


def test_base_case_passes_with_every_image_equal(tmp_path):
    r = judged(tmp_path)
    assert r["problems"] == [] and r["listed"] == [] and r["unknown"] == []
    assert {tuple(x["coupling"]) for x in r["self_image"]} == {("S", "Sbar"), ("VDD", "VSS")}
    assert all(x["ok"] and x["miss"] == 0 for x in r["rows"])


# ------------------------------------------------------------------ just past / just inside, gated pair

def _extra(f: float, tmp_path: Path, side: str) -> float:
    """The coupling added on `side` (O or Obar, to S on O, to Sbar on Obar) whose miss is f x the
    limit of the reference max(C(O), C(Obar)), which the added coupling itself raises."""
    t = totals(tmp_path)
    assert t["O"] == t["Obar"]
    # miss = d / (T + d), T the (equal) base total: the side's total is the larger
    return f * LIM * t[side] / (1 - f * LIM)


@pytest.mark.parametrize("kind", ["straight", "crossed"])
@pytest.mark.parametrize("side", ["O", "Obar"])
def test_just_past_the_limit_fails_on_each_side_of_the_gated_pair(tmp_path, side, kind):
    key = {("O", "straight"): "O_S", ("Obar", "straight"): "Obar_Sbar",
           ("O", "crossed"): "O_Sbar", ("Obar", "crossed"): "Obar_S"}[(side, kind)]
    d = _extra(1.01, tmp_path, side)
    r = judged(tmp_path, **{key: PAIRS_BASE[key] + d})     # the side's total becomes the larger
    x = row(r, *key.split("_"))
    assert not x["ok"] and x["gated"] and x["miss"] > LIM
    assert len(r["problems"]) == 1
    a, b = x["coupling"]
    ia, ib = x["image"]
    p = r["problems"][0]
    assert f"C({a}, {b}) = {x['c_ff']:.4f} fF" in p and f"C({ia}, {ib}) = {x['c_image_ff']:.4f} fF" in p
    assert x["id"] in r["listed"]


@pytest.mark.parametrize("kind", ["straight", "crossed"])
@pytest.mark.parametrize("side", ["O", "Obar"])
def test_just_inside_the_limit_passes_on_each_side(tmp_path, side, kind):
    key = {("O", "straight"): "O_S", ("Obar", "straight"): "Obar_Sbar",
           ("O", "crossed"): "O_Sbar", ("Obar", "crossed"): "Obar_S"}[(side, kind)]
    d = _extra(0.99, tmp_path, side)
    r = judged(tmp_path, **{key: PAIRS_BASE[key] + d})
    x = row(r, *key.split("_"))
    assert x["ok"] and x["miss"] == pytest.approx(0.99 * LIM, rel=1e-4)
    assert r["problems"] == [] and r["listed"] == []


# ------------------------------------------------------------------ one off among many

def test_one_ungated_coupling_off_is_named_and_listed_the_rest_pass(tmp_path):
    r = judged(tmp_path, A_S=0.05)              # A-S against Abar-Sbar 0.02
    bad = [x for x in r["rows"] if not x["ok"]]
    assert [x["id"] for x in bad] == ["coupling-cell-S-A"] == r["listed"]
    assert bad[0]["coupling"] == ["S", "A"] and bad[0]["image"] == ["Sbar", "Abar"]
    assert (bad[0]["c_ff"], bad[0]["c_image_ff"]) == (pytest.approx(0.05), pytest.approx(0.02))
    assert not bad[0]["gated"] and r["problems"] == []
    assert len(r["rows"]) > 5 and all(x["ok"] for x in r["rows"] if x is not bad[0])


def test_one_gated_coupling_off_fails_naming_both_couplings(tmp_path):
    r = judged(tmp_path, Obar_S=0.06)            # Obar-S against O-Sbar 0.03
    assert [x["id"] for x in r["rows"] if not x["ok"]] == ["coupling-cell-O-Sbar"]
    assert len(r["problems"]) == 1
    p = r["problems"][0]
    assert "C(O, Sbar) = 0.0300 fF" in p and "C(Obar, S) = 0.0600 fF" in p and "gated rail O, Obar" in p


# ------------------------------------------------------------------ the image map, unequal inputs in both orders

@pytest.mark.parametrize("big", ["true", "image"])
def test_straight_image_on_unequal_inputs_in_both_orders(tmp_path, big):
    a, b = (0.05, 0.02) if big == "true" else (0.02, 0.05)
    r = judged(tmp_path, A_S=a, Abar_Sbar=b)
    x = row(r, "S", "A")
    assert x["coupling"] == ["S", "A"] and x["image"] == ["Sbar", "Abar"]
    assert (x["c_ff"], x["c_image_ff"]) == (pytest.approx(a), pytest.approx(b))
    assert x["diff_ff"] == pytest.approx(0.03) and not x["ok"]
    # the crossed couplings of the same nets are untouched
    assert row(r, "S", "Abar")["ok"]


@pytest.mark.parametrize("big", ["true", "image"])
def test_crossed_image_on_unequal_inputs_in_both_orders(tmp_path, big):
    a, b = (0.05, 0.01) if big == "true" else (0.01, 0.05)
    r = judged(tmp_path, A_Sbar=a, Abar_S=b)
    x = row(r, "Sbar", "A")
    assert {tuple(x["coupling"]), tuple(x["image"])} == {("S", "Abar"), ("Sbar", "A")}
    got = {tuple(x["coupling"]): x["c_ff"], tuple(x["image"]): x["c_image_ff"]}
    assert got[("Sbar", "A")] == pytest.approx(a) and got[("S", "Abar")] == pytest.approx(b)
    assert x["diff_ff"] == pytest.approx(0.04) and not x["ok"]
    assert row(r, "S", "A")["ok"]


def test_an_absent_image_counts_as_zero(tmp_path):
    r = judged(tmp_path, Abar_S=None)            # A-Sbar 0.01, its image Abar-S absent
    x = row(r, "Sbar", "A")
    assert sorted([x["c_ff"], x["c_image_ff"]]) == [0.0, pytest.approx(0.01)] and not x["ok"]


@pytest.mark.parametrize("larger", ["O", "Obar"])
def test_reference_is_the_larger_total_of_the_pair_in_both_orders(tmp_path, larger):
    f = {"O_VSS": 0.5, "Obar_VSS": 0.3} if larger == "O" else {"O_VSS": 0.3, "Obar_VSS": 0.5}
    t = totals(tmp_path, **f)
    assert t[larger] > t["Obar" if larger == "O" else "O"]
    r = judged(tmp_path, **f)
    x = row(r, "O", "A")                          # O-A against Obar-Abar: two pairs, the smaller reference
    assert x["ref"]["c_ff"] == pytest.approx(min(max(t["O"], t["Obar"]), max(t["A"], t["Abar"])))
    assert row(r, "O", "VDD")["ref"]["c_ff"] == pytest.approx(t[larger])


@pytest.mark.parametrize("smaller", ["O", "S"])
def test_reference_between_two_pairs_is_the_smaller_pair_in_both_orders(tmp_path, smaller):
    f = {"S_VSS": 0.05, "Sbar_VSS": 0.05} if smaller == "S" else {}
    t = totals(tmp_path, **f)
    ro, rs = max(t["O"], t["Obar"]), max(t["S"], t["Sbar"])
    assert (ro < rs) == (smaller == "O")
    r = judged(tmp_path, **f)
    x = row(r, "O", "S")
    assert x["ref"]["c_ff"] == pytest.approx(min(ro, rs))
    assert x["ref"]["nets"] == (["O", "Obar"] if smaller == "O" else ["S", "Sbar"])


# ------------------------------------------------------------------ internal nets, ground, substrate

def test_internal_images_from_the_table_ground_and_substrate_map_to_themselves(tmp_path):
    r = judged(tmp_path, "internal.spice", DRV_CELL)
    img = r["images"]
    assert img["$3"] == "$4" and img["$4"] == "$3" and img["Y"] == "Ybar"
    assert img["0"] == "0" and img["sub!"] == "sub!" and img["X"] == "X" and img["VSS"] == "VSS"
    assert img["$7"] is None
    assert row(r, "Y", "$3")["ok"]                # C($3, Y) 0.02 = C($4, Ybar) 0.02
    g = row(r, "Y", "0")
    assert g["image"] == ["Ybar", "0"] and g["ok"]
    assert row(r, "Y", "sub!")["ok"] and row(r, "Y", "X")["ok"]
    # $7 has no known image: listed as such, not dropped; it touches no gated rail
    assert [u["coupling"] for u in r["unknown"]] == [["EV", "$7"]]
    assert r["listed"] == ["coupling-drv-EV-$7"] and r["problems"] == []


def test_internal_image_miss_and_ground_miss_fail_on_the_gated_pair(tmp_path):
    r = judged(tmp_path, "internal.spice", DRV_CELL, n4_Ybar=0.04, Y_gnd=0.03)
    assert {x["id"] for x in r["rows"] if not x["ok"]} == {"coupling-drv-Y-$3", "coupling-drv-Y-0"}
    assert len(r["problems"]) == 2
    assert any("C(Y, $3) = 0.0200 fF" in p and "C(Ybar, $4) = 0.0400 fF" in p for p in r["problems"])
    assert any("C(Y, 0) = 0.0300 fF" in p and "C(Ybar, 0) = 0.0100 fF" in p for p in r["problems"])


def test_a_gated_coupling_to_a_net_without_image_fails(tmp_path):
    r = judged(tmp_path, "internal.spice", DRV_CELL, n7_Y=0.01)
    u = [u for u in r["unknown"] if u["gated"]]
    assert [x["coupling"] for x in u] == [["Y", "$7"]]
    assert any("C(Y, $7) = 0.0100 fF on a gated rail cannot be judged: no known image for $7" in p
               for p in r["problems"])


def test_without_the_images_table_internal_nets_are_listed(tmp_path):
    table = {k: v for k, v in DRV_CELL.items() if k != "images"}
    r = judged(tmp_path, "internal.spice", table)
    assert {tuple(u["coupling"]) for u in r["unknown"]} >= {("Y", "$3"), ("Ybar", "$4"), ("VSS", "$3")}
    assert any("no known image for $3" in p for p in r["problems"])


@pytest.mark.parametrize("images,text", [
    ({"$3": "$9"}, "does not hold"),                       # a stale name (kpex renumbered)
    ({"$3": "Ybar"}, "rail of a pair"),                    # a pair rail given another image
    ({"$3": "$4", "$4": "$7"}, "two images"),              # not a swap
])
def test_a_bad_images_table_fails(tmp_path, images, text):
    with pytest.raises(SignoffError, match=text):
        judged(tmp_path, "internal.spice", {**DRV_CELL, "images": images})


def test_substrate_names_are_kpexs():
    assert "sub!" in OWN and "VSUBS" in OWN and "0" in OWN


# ------------------------------------------------------------------ missing / garbled input

@pytest.mark.parametrize("name", ["garbled_cap.spice", "garbled_value.spice", "unterminated.spice", "none.spice"])
def test_a_missing_or_garbled_netlist_fails_both_routes(tmp_path, name):
    with pytest.raises(SignoffError):
        pex.parse_netlist(CASES / name, "cell")
    with pytest.raises(SignoffError):
        balance.simulated_caps(CASES / name, "cell", ["O"], tmp_path / "sim")


def test_a_gated_rail_without_capacitance_fails(tmp_path):
    p = write_case(tmp_path, "pairs.spice", PAIRS_BASE)
    net = pex.parse_netlist(p, "cell")
    caps = {k: v for k, v in net["net_cap_ff"].items() if k != "Obar"}
    with pytest.raises(SignoffError, match="Obar"):
        balance.judge_couplings(net["coupling_ff"], caps, PAIRS_CELL, LIM, OWN)


def test_the_netlist_of_another_cell_fails(tmp_path):
    p = write_case(tmp_path, "pairs.spice", PAIRS_BASE)
    with pytest.raises(SignoffError):
        pex.parse_netlist(p, "other")
    with pytest.raises(SignoffError):
        balance.simulated_caps(p, "other", ["O"], tmp_path / "sim")


# ------------------------------------------------------------------ the cross-check by simulation

def test_simulation_rebuilds_every_coupling_ground_and_substrate_included(tmp_path):
    p = write_case(tmp_path, "internal.spice", {**DRV_BASE, "n7_Y": 0.01})
    net = pex.parse_netlist(p, "drv")
    s = balance.simulated_caps(p, "drv", ["Y", "Ybar", "$3", "$4", "$7"], tmp_path / "sim")
    for x, rowv in s["coupling"].items():
        for y, v in rowv.items():
            c = net["coupling_ff"].get(tuple(sorted((x, y))), 0.0)
            assert v == pytest.approx(c, rel=XREL / 2, abs=0.0), (x, y)
    assert s["coupling"]["Y"]["0"] == pytest.approx(0.01, rel=XREL / 2)
    assert s["coupling"]["Y"]["sub!"] == pytest.approx(0.004, rel=XREL / 2)
    assert s["coupling"]["Y"]["Ybar"] == 0.0                # no C line between them
    for n in s["total"]:
        assert s["total"][n] == pytest.approx(net["net_cap_ff"][n], rel=XREL / 2)
    keys = [(x, y) for x in s["coupling"] for y in s["coupling"][x]]
    assert balance.crosscheck_couplings(net["coupling_ff"], s["coupling"], keys, XREL) == []


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("which", [("O", "S"), ("Obar", "Sbar")])
def test_crosscheck_catches_a_factor_of_two_on_either_side(tmp_path, factor, which):
    p = write_case(tmp_path, "pairs.spice", PAIRS_BASE)
    net = pex.parse_netlist(p, "cell")
    s = balance.simulated_caps(p, "cell", ["O", "Obar"], tmp_path / "sim")
    keys = [("O", "S"), ("Obar", "Sbar"), ("O", "Sbar"), ("Obar", "S")]
    assert balance.crosscheck_couplings(net["coupling_ff"], s["coupling"], keys, XREL) == []
    wrong = dict(net["coupling_ff"])
    k = tuple(sorted(which))
    wrong[k] *= factor
    bad = balance.crosscheck_couplings(wrong, s["coupling"], keys, XREL)
    assert len(bad) == 1 and bad[0].startswith(f"coupling C({which[0]}, {which[1]})")


def test_crosscheck_catches_a_coupling_the_summing_route_lost(tmp_path):
    p = write_case(tmp_path, "pairs.spice", PAIRS_BASE)
    net = pex.parse_netlist(p, "cell")
    s = balance.simulated_caps(p, "cell", ["O"], tmp_path / "sim")
    lost = {k: v for k, v in net["coupling_ff"].items() if k != ("O", "S")}
    assert len(balance.crosscheck_couplings(lost, s["coupling"], [("O", "S")], XREL)) == 1
    with pytest.raises(SignoffError, match="no simulated value"):
        balance.crosscheck_couplings(net["coupling_ff"], s["coupling"], [("A", "Abar")], XREL)


# ------------------------------------------------------------------ the list of unmet figures

def test_unmet_findings_name_each_coupling_miss(tmp_path):
    r = judged(tmp_path, A_S=0.05)
    r2 = judged(tmp_path, "internal.spice", DRV_CELL)
    b = tmp_path / "build"
    for c in unmet.cells():
        (b / "results" / c).mkdir(parents=True)
        for s in unmet.steps():
            (b / "results" / c / f"{s}.json").write_text(json.dumps({"verdict": "pass"}))
    res = {"verdict": "pass", "limit": 0.01, "pairs": [], "couplings": {**r, "unknown": r2["unknown"]}}
    (b / "results" / CELL / "balance.json").write_text(json.dumps(res))
    f = {x["id"]: x["text"] for x in unmet.findings(b, [CELL])}
    assert "coupling-cell-S-A" in f and "C(S, A) 0.0500 fF vs its image C(Sbar, Abar) 0.0200 fF" in f["coupling-cell-S-A"]
    assert "coupling-drv-EV-$7" in f and "no known image for $7" in f["coupling-drv-EV-$7"]


# ------------------------------------------------------------------ the PLB (the whole flow)

def test_real_plb_couplings_are_judged_and_crosschecked(signoff_build):
    r = result(signoff_build, "balance")
    cj = r["couplings"]
    assert cj["limit"] == LIM and r["crosscheck"]["rel"] == XREL
    assert cj["rows"] and cj["unknown"] == [] and r["crosscheck"]["couplings_failed"] == []
    assert r["crosscheck"]["couplings_checked"] >= 2 * len(cj["rows"])
