"""Balance step, couplings: the cell's images (each a swap of nets under which the schematic maps
onto itself with one pair's rails exchanged; src/omtile/signoff/balance.py cell_images,
check_symmetry), each coupling capacitance against its image under each of them
(judge_couplings) at spec limits.coupling_image_rel, the schematic names of the extracted
nets (extracted_names, lvs_names), the all-pairs figures (all_pairs_report,
reported, not judged) and the rebuild by simulation (simulated_caps, crosscheck_couplings) at
limits.crosscheck_rel.

The cases are netlists written as SPICE in tests/cases/balance/ (pairs.spice: three pairs;
internal.spice: a driver-like cell with internal nets, the ground node 0 and the substrate);
each test sets their fields. The symmetry check reads the cells' committed schematics."""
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
PLB_CDL = ROOT / "cells" / "omtile_plb" / "omtile_plb.cdl"
IM_O = "O/Obar, A/Abar"            # the images of the cell of pairs.spice, by label
IM_S = "S/Sbar"

# the table of the cell of pairs.spice (a cell table as in the spec): O/Obar and A/Abar share one
# image, S/Sbar has its own (as in the PLB, without the B pair)
PAIRS_CELL = {"name": "cell", "ports": ["O", "Obar", "S", "Sbar", "A", "Abar", "VDD", "VSS"],
              "pairs": [["O", "Obar"], ["S", "Sbar"], ["A", "Abar"]], "balance_gated": [["O", "Obar"]],
              "images": [{"pairs": ["O", "A"], "swap": {"O": "Obar", "A": "Abar"}},
                         {"pairs": ["S"], "swap": {"S": "Sbar"}}]}
PAIRS_BASE = {"O_VSS": 0.30, "Obar_VSS": 0.30, "S_VSS": 0.50, "Sbar_VSS": 0.50,
              "O_S": 0.04, "Obar_Sbar": 0.04, "O_Sbar": 0.04, "Obar_S": 0.04,
              "A_S": 0.02, "Abar_Sbar": 0.02, "A_Sbar": 0.02, "Abar_S": 0.02}
# the driver-like cell of internal.spice: $3 and $4 named N1 and N2 (as the LVS cross-reference
# names them), $7 left without a name
DRV_CELL = {"name": "drv", "ports": ["X", "EV", "Y", "Ybar", "VDD", "VSS"], "pairs": [["Y", "Ybar"]],
            "balance_gated": [["Y", "Ybar"]],
            "images": [{"pairs": ["Y"], "swap": {"Y": "Ybar", "N1": "N2"}}]}
DRV_NAMES = {"$3": "N1", "$4": "N2"}
DRV_BASE = {"n4_Ybar": 0.02, "n7_Y": None, "Y_gnd": 0.01, "n4_VSS": 0.1}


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
    names = {} if name == "pairs.spice" else DRV_NAMES
    p = write_case(tmp_path, name, {**base, **fields})
    net = pex.parse_netlist(p, table["name"])
    cf = balance.renamed(net["coupling_ff"], names)
    tf = {names.get(n, n): v for n, v in net["net_cap_ff"].items()}
    known = set(table["ports"]) | set(names.values()) | set(OWN)
    return balance.judge_couplings(cf, tf, table, LIM, balance.cell_images(table), known)


def row(r: dict, a: str, b: str, image: str) -> dict:
    hits = [x for x in r["rows"] if x["image_of"] == image
            and {tuple(x["coupling"]), tuple(x["image"])} & {(a, b), (b, a)}]
    assert len(hits) == 1, (a, b, image, r["rows"])
    return hits[0]


def totals(tmp_path: Path, **fields) -> dict:
    p = write_case(tmp_path, "pairs.spice", {**PAIRS_BASE, **fields})
    return pex.parse_netlist(p, "cell")["net_cap_ff"]


def test_limit_is_the_specs_and_positive():
    assert 0 < LIM == spec.load()["limits"]["coupling_image_rel"]


def test_base_case_passes_with_every_image_equal(tmp_path):
    r = judged(tmp_path)
    assert r["problems"] == [] and r["listed"] == [] and r["unknown"] == []
    assert {x["image_of"] for x in r["rows"]} == {IM_O, IM_S}
    assert all(x["ok"] and x["miss"] == 0 for x in r["rows"])
    # C(S, Sbar) and C(VDD, VSS) are their own image under both; C(O, A) under the S image
    assert r["self_image"][IM_O] >= 2 and r["self_image"][IM_S] >= 3


# ------------------------------------------------------------------ just past / just inside, gated image

def _extra(f: float, tmp_path: Path, side: str) -> float:
    """The coupling added on `side` (O or Obar) whose miss is f x the limit of the reference
    max(C(O), C(Obar)), which the added coupling itself raises."""
    t = totals(tmp_path)
    assert t["O"] == t["Obar"]
    # miss = d / (T + d), T the (equal) base total: the side's total is the larger
    return f * LIM * t[side] / (1 - f * LIM)


KEYS = {("O", "S"): "O_S", ("Obar", "S"): "Obar_S", ("O", "Sbar"): "O_Sbar", ("Obar", "Sbar"): "Obar_Sbar"}


@pytest.mark.parametrize("sel", ["S", "Sbar"])
@pytest.mark.parametrize("side", ["O", "Obar"])
def test_just_past_the_limit_fails_on_each_side_of_the_gated_pair(tmp_path, side, sel):
    key = KEYS[(side, sel)]
    d = _extra(1.01, tmp_path, side)
    r = judged(tmp_path, **{key: PAIRS_BASE[key] + d})     # the side's total becomes the larger
    x = row(r, side, sel, IM_O)                              # C(O, S) against C(Obar, S)
    assert {tuple(x["coupling"]), tuple(x["image"])} == {("O", sel), ("Obar", sel)}
    assert not x["ok"] and x["gated"] and x["miss"] > LIM
    assert len(r["problems"]) == 1
    a, b = x["coupling"]
    ia, ib = x["image"]
    p = r["problems"][0]
    assert f"C({a}, {b}) = {x['c_ff']:.4f} fF" in p and f"C({ia}, {ib}) = {x['c_image_ff']:.4f} fF" in p
    assert f"under the swap of {IM_O}" in p
    assert x["id"] in r["listed"]


@pytest.mark.parametrize("sel", ["S", "Sbar"])
@pytest.mark.parametrize("side", ["O", "Obar"])
def test_just_inside_the_limit_passes_on_each_side(tmp_path, side, sel):
    key = KEYS[(side, sel)]
    d = _extra(0.99, tmp_path, side)
    r = judged(tmp_path, **{key: PAIRS_BASE[key] + d})
    x = row(r, side, sel, IM_O)
    assert x["ok"] and x["miss"] == pytest.approx(0.99 * LIM, rel=1e-4)
    assert r["problems"] == [] and r["listed"] == []


# ------------------------------------------------------------------ one off among many

def test_one_ungated_coupling_off_is_named_and_listed_the_rest_pass(tmp_path):
    r = judged(tmp_path, S_VSS=0.6)              # S-VSS against Sbar-VSS 0.5, only the S image moves it
    bad = [x for x in r["rows"] if not x["ok"]]
    assert [x["id"] for x in bad] == ["coupling-cell-S-VSS"] == r["listed"]
    assert bad[0]["image_of"] == IM_S and bad[0]["coupling"] == ["S", "VSS"] and bad[0]["image"] == ["Sbar", "VSS"]
    assert (bad[0]["c_ff"], bad[0]["c_image_ff"]) == (pytest.approx(0.6), pytest.approx(0.5))
    assert not bad[0]["gated"] and r["problems"] == []
    assert len(r["rows"]) > 5 and all(x["ok"] for x in r["rows"] if x is not bad[0])


def test_one_gated_coupling_off_fails_naming_both_couplings_and_is_listed_under_the_other_image(tmp_path):
    r = judged(tmp_path, Obar_S=0.06)            # Obar-S against O-S 0.04 (gated), Obar-Sbar 0.04 (S image)
    bad = {(x["image_of"], x["id"]) for x in r["rows"] if not x["ok"]}
    assert bad == {(IM_O, "coupling-cell-O-S"), (IM_S, "coupling-cell-Obar-S")}
    assert len(r["problems"]) == 1
    p = r["problems"][0]
    assert "C(O, S) = 0.0400 fF" in p and "C(Obar, S) = 0.0600 fF" in p and f"swap of {IM_O} (gated)" in p
    assert r["listed"] == ["coupling-cell-O-S", "coupling-cell-Obar-S"]


# ------------------------------------------------------------------ the image map, unequal inputs in both orders

@pytest.mark.parametrize("big", ["true", "image"])
def test_data_image_on_unequal_inputs_in_both_orders(tmp_path, big):
    a, b = (0.05, 0.02) if big == "true" else (0.02, 0.05)
    r = judged(tmp_path, A_S=a, Abar_S=b)
    x = row(r, "S", "A", IM_O)
    assert x["coupling"] == ["S", "A"] and x["image"] == ["S", "Abar"]
    assert (x["c_ff"], x["c_image_ff"]) == (pytest.approx(a), pytest.approx(b))
    assert x["diff_ff"] == pytest.approx(0.03) and not x["ok"]
    assert row(r, "Sbar", "A", IM_O)["ok"]         # the couplings of A to Sbar are untouched


@pytest.mark.parametrize("big", ["true", "image"])
def test_select_image_on_unequal_inputs_in_both_orders(tmp_path, big):
    a, b = (0.05, 0.01) if big == "true" else (0.01, 0.05)
    r = judged(tmp_path, O_S=a, O_Sbar=b)
    x = row(r, "O", "S", IM_S)
    assert x["coupling"] == ["O", "S"] and x["image"] == ["O", "Sbar"]
    assert (x["c_ff"], x["c_image_ff"]) == (pytest.approx(a), pytest.approx(b))
    assert x["diff_ff"] == pytest.approx(0.04) and not x["ok"] and not x["gated"]
    assert x["ref"]["nets"] == ["S", "Sbar"]


def test_an_absent_image_counts_as_zero(tmp_path):
    r = judged(tmp_path, Abar_S=None)            # A-S 0.02, its image Abar-S absent
    x = row(r, "S", "A", IM_O)
    assert sorted([x["c_ff"], x["c_image_ff"]]) == [0.0, pytest.approx(0.02)] and not x["ok"]


@pytest.mark.parametrize("larger", ["O", "Obar"])
def test_reference_is_the_larger_total_of_the_pair_in_both_orders(tmp_path, larger):
    f = {"O_VSS": 0.5, "Obar_VSS": 0.3} if larger == "O" else {"O_VSS": 0.3, "Obar_VSS": 0.5}
    t = totals(tmp_path, **f)
    assert t[larger] > t["Obar" if larger == "O" else "O"]
    r = judged(tmp_path, **f)
    assert row(r, "O", "VDD", IM_O)["ref"]["c_ff"] == pytest.approx(t[larger])


@pytest.mark.parametrize("smaller", ["O", "A"])
def test_reference_between_two_moved_pairs_is_the_smaller_in_both_orders(tmp_path, smaller):
    f = {"O_VSS": 0.5, "Obar_VSS": 0.5} if smaller == "A" else {}
    t = totals(tmp_path, **f)
    ro, ra = max(t["O"], t["Obar"]), max(t["A"], t["Abar"])
    assert (ro < ra) == (smaller == "O")
    r = judged(tmp_path, **f)
    x = row(r, "O", "A", IM_O)                      # O-A against Obar-Abar: both ends move
    assert x["ref"]["c_ff"] == pytest.approx(min(ro, ra))
    assert x["ref"]["nets"] == (["O", "Obar"] if smaller == "O" else ["A", "Abar"])


# ------------------------------------------------------------------ internal nets, ground, substrate

def test_internal_nets_by_name_ground_and_substrate_fixed(tmp_path):
    r = judged(tmp_path, "internal.spice", DRV_CELL)
    assert row(r, "Y", "N1", "Y/Ybar")["ok"]          # C(N1, Y) 0.02 = C(N2, Ybar) 0.02
    g = row(r, "Y", "0", "Y/Ybar")
    assert g["image"] == ["Ybar", "0"] and g["ok"]
    assert row(r, "Y", "sub!", "Y/Ybar")["ok"] and row(r, "Y", "X", "Y/Ybar")["ok"]
    # $7 has no name: listed as such, not dropped; it touches no gated rail
    assert [u["coupling"] for u in r["unknown"]] == [["EV", "$7"]]
    assert r["listed"] == ["coupling-drv-EV-$7"] and r["problems"] == []


def test_internal_image_miss_and_ground_miss_fail_under_the_gated_image(tmp_path):
    r = judged(tmp_path, "internal.spice", DRV_CELL, n4_Ybar=0.04, Y_gnd=0.03)
    assert {x["id"] for x in r["rows"] if not x["ok"]} == {"coupling-drv-Y-N1", "coupling-drv-Y-0"}
    assert len(r["problems"]) == 2
    assert any("C(Y, N1) = 0.0200 fF" in p and "C(Ybar, N2) = 0.0400 fF" in p for p in r["problems"])
    assert any("C(Y, 0) = 0.0300 fF" in p and "C(Ybar, 0) = 0.0100 fF" in p for p in r["problems"])


@pytest.mark.parametrize("c", [0.05, 0.2], ids=["smaller", "larger"])
def test_a_miss_off_the_gated_rails_under_the_gated_image_is_listed_not_failed(tmp_path, c):
    """Under the image of the gated pair, C(N2, VSS) against C(N1, VSS) touches no rail of the
    gated pair: a miss there is listed (the list of unmet figures), never a failed step."""
    r = judged(tmp_path, "internal.spice", DRV_CELL, n4_VSS=c)
    x = row(r, "N1", "VSS", "Y/Ybar")
    assert not x["ok"] and not x["gated"]
    assert r["problems"] == [] and x["id"] in r["listed"]


def test_a_gated_coupling_to_a_net_without_name_fails(tmp_path):
    r = judged(tmp_path, "internal.spice", DRV_CELL, n7_Y=0.01)
    u = [u for u in r["unknown"] if u["gated"]]
    assert [x["coupling"] for x in u] == [["Y", "$7"]]
    assert any("C(Y, $7) = 0.0100 fF on a gated rail cannot be judged: no schematic name for $7" in p
               for p in r["problems"])


def test_without_the_names_internal_nets_are_listed_and_fail_on_a_gated_rail(tmp_path):
    p = write_case(tmp_path, "internal.spice", DRV_BASE)
    net = pex.parse_netlist(p, "drv")
    known = set(DRV_CELL["ports"]) | set(OWN)
    r = balance.judge_couplings(net["coupling_ff"], net["net_cap_ff"], DRV_CELL, LIM,
                                balance.cell_images(DRV_CELL), known)
    assert {tuple(u["coupling"]) for u in r["unknown"]} >= {("Y", "$3"), ("Ybar", "$4"), ("VSS", "$3")}
    assert any("no schematic name for $3" in p for p in r["problems"])


def test_substrate_names_are_kpexs():
    assert "sub!" in OWN and "VSUBS" in OWN and "0" in OWN


# ------------------------------------------------------------------ the images of the table

def _table(images, **kw) -> dict:
    return {**PAIRS_CELL, "images": images, **kw}


@pytest.mark.parametrize("images,text", [
    (None, "no images"),
    ([], "no images"),
    ([{"pairs": ["O", "A"], "swap": {"O": "Obar", "A": "Abar"}}], r"no image for the pairs \['S/Sbar'\]"),
    ([{"pairs": ["O", "A"], "swap": {"O": "Obar", "A": "Abar"}},
      {"pairs": ["S", "A"], "swap": {"S": "Sbar", "A": "Abar"}}], "A/Abar has two images"),
    ([{"pairs": ["O", "A"], "swap": {"O": "Obar", "A": "Abar", "Obar": "S"}},
      {"pairs": ["S"], "swap": {"S": "Sbar"}}], "two images"),
    ([{"pairs": ["O", "A"], "swap": {"O": "Obar", "A": "VSS"}},
      {"pairs": ["S"], "swap": {"S": "Sbar"}}], "does not exchange A and Abar"),
    ([{"pairs": ["Obar"], "swap": {"O": "Obar"}}], "not the true rail"),
    ([{"pairs": ["O", "A"], "swap": {"O": "O"}}], "not a net exchanged"),
    ([{"pairs": ["O", "A"], "swap": {"O": "Obar", "A": "Abar"}, "except": "MXBN"},
      {"pairs": ["S"], "swap": {"S": "Sbar"}}], "except is not a list"),
    ([{"pairs": ["O", "A"], "map": {"O": "Obar", "A": "Abar"}}], "is not"),
])
def test_a_bad_images_table_fails(images, text):
    t = {k: v for k, v in PAIRS_CELL.items() if k != "images"}
    if images is not None:
        t["images"] = images
    with pytest.raises(SignoffError, match=text):
        balance.cell_images(t)


def test_the_images_of_the_specs_cells_read():
    for name in spec.cells():
        p = spec.cell(name)
        if p.get("pairs"):
            ims = balance.cell_images(p)
            assert sorted(pr for im in ims for pr in map(tuple, im["pairs"])) == sorted(map(tuple, p["pairs"]))


# ------------------------------------------------------------------ the symmetry check on the schematics

def _spec_images(cell: str) -> list[dict]:
    return balance.cell_images(spec.cell(cell))


def test_plb_images_are_symmetries_of_its_schematic():
    sch = balance.read_schematic(PLB_CDL, "omtile_plb")
    got = {im["label"]: balance.check_symmetry(sch, im) for im in _spec_images("omtile_plb")}
    assert set(got) == {"O/Obar, A/Abar, B/Bbar", "S/Sbar"}
    for r in got.values():
        assert r["ok"] and r["problems"] == [] and r["mapped"] == 8 == r["devices"]


@pytest.mark.parametrize("cell", ["omtile_drvs", "omtile_drvd"])
def test_driver_images_are_symmetries_of_their_schematics_apart_from_the_input_inverter(cell):
    sch = balance.read_schematic(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    (im,) = _spec_images(cell)
    r = balance.check_symmetry(sch, im)
    assert r["ok"], r["problems"]
    assert r["except"] == ["MXBN", "MXBP"] and r["mapped"] == r["devices"] - 2
    assert "devices MXBN, MXBP are outside the symmetry by design" in r["statement"]


def test_a_stated_swap_that_is_not_a_symmetry_fails_naming_a_device():
    sch = balance.read_schematic(PLB_CDL, "omtile_plb")
    # S/Sbar exchanged without exchanging the A and B paths: MM1 (O, Sbar, A) goes to (O, S, A)
    im = balance.cell_images({**spec.cell("omtile_plb"), "images": [
        {"pairs": ["O", "A", "B"], "swap": {"O": "Obar", "A": "Abar", "B": "Bbar"}},
        {"pairs": ["S"], "swap": {"S": "Sbar"}}]})[1]
    r = balance.check_symmetry(sch, im)
    assert not r["ok"]
    assert any("device MM1 (sg13_lv_nmos W 0.3 L 0.13: D O G Sbar S A B VSS) maps to "
               "(sg13_lv_nmos W 0.3 L 0.13: D O G S S A B VSS)" in p for p in r["problems"])


def test_the_all_pairs_swap_is_not_a_symmetry_of_the_plb():
    sch = balance.read_schematic(PLB_CDL, "omtile_plb")
    r = balance.check_symmetry(sch, balance.all_pairs_image(spec.cell("omtile_plb")))
    assert not r["ok"] and "device MM1" in r["problems"][0]


@pytest.mark.parametrize("dev,old,new", [("MM8", "MM8 Obar S Bbar VSS sg13_lv_nmos m=1 w=0.30u",
                                          "MM8 Obar S Bbar VSS sg13_lv_nmos m=1 w=0.31u"),
                                         ("MM3", "MM3 O S A VDD", "MM3 O S A VSS")])
def test_one_device_changed_in_the_schematic_fails_naming_it(tmp_path, dev, old, new):
    text = PLB_CDL.read_text()
    assert old in text
    p = tmp_path / "omtile_plb.cdl"
    p.write_text(text.replace(old, new))
    sch = balance.read_schematic(p, "omtile_plb")
    r = {im["label"]: balance.check_symmetry(sch, im) for im in _spec_images("omtile_plb")}
    # the data image pairs MM3 with MM9 and MM8 with MM4's mirror MM2: the changed device and its partner
    bad = r["O/Obar, A/Abar, B/Bbar"]
    assert not bad["ok"] and any(f"device {dev} " in q for q in bad["problems"])


def _drv(tmp_path: Path, cell: str, old: str = "", new: str = "") -> dict:
    text = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    if old:
        assert old in text
        text = text.replace(old, new)
    p = tmp_path / f"{cell}.cdl"
    p.write_text(text)
    return balance.read_schematic(p, cell)


def test_the_exception_cannot_hide_a_changed_device(tmp_path):
    sch = _drv(tmp_path, "omtile_drvs", "MB1P NB XB VDD VDD sg13_lv_pmos m=1 w=0.48u",
               "MB1P NB XB VDD VDD sg13_lv_pmos m=1 w=0.50u")
    (im,) = _spec_images("omtile_drvs")
    r = balance.check_symmetry(sch, im)
    assert not r["ok"] and any("device MA1P " in q or "device MB1P " in q for q in r["problems"])
    assert not any("MXBN" in q or "MXBP" in q for q in r["problems"])


@pytest.mark.parametrize("exc,text", [
    (["MXBN", "MXBP", "MA1N", "MB1N"], "except names MA1N, which maps onto a device"),
    (["MXBN", "MXBP", "MZZ"], "except names MZZ, which is not a device"),
    (["MXBN"], "device MXBP "),
    ([], "device MXBN "),
])
def test_the_exception_list_cannot_hide_more_than_the_named_devices(exc, text):
    sch = balance.read_schematic(ROOT / "cells" / "omtile_drvs" / "omtile_drvs.cdl", "omtile_drvs")
    (im,) = _spec_images("omtile_drvs")
    r = balance.check_symmetry(sch, {**im, "except": exc})
    assert not r["ok"] and any(text in q for q in r["problems"]), r["problems"]


def test_a_swap_naming_a_net_the_schematic_does_not_hold_fails():
    sch = balance.read_schematic(PLB_CDL, "omtile_plb")
    im = balance.cell_images({**spec.cell("omtile_plb"), "images": [
        {"pairs": ["O", "A", "B"], "swap": {"O": "Obar", "A": "Abar", "B": "Bbar", "N1": "N2"}},
        {"pairs": ["S"], "swap": {"S": "Sbar", "A": "B", "Abar": "Bbar"}}]})[0]
    r = balance.check_symmetry(sch, im)
    assert not r["ok"] and any("net N1 is not a net of the schematic" in q for q in r["problems"])


@pytest.mark.parametrize("garble", ["missing", "no_subckt", "unterminated", "bad_line", "bad_param"])
def test_a_missing_or_garbled_schematic_fails(tmp_path, garble):
    text = PLB_CDL.read_text()
    p = tmp_path / "omtile_plb.cdl"
    if garble != "missing":
        p.write_text({"no_subckt": text.replace(".SUBCKT omtile_plb", ".SUBCKT other"),
                      "unterminated": text.replace(".ENDS", ""),
                      "bad_line": text.replace("MM3 O S A VDD", "XM3 O S A VDD"),
                      "bad_param": text.replace("MM3 O S A VDD sg13_lv_pmos m=1", "MM3 O S A VDD sg13_lv_pmos m")}[garble])
    with pytest.raises(SignoffError):
        balance.read_schematic(p, "omtile_plb")


# ------------------------------------------------------------------ the all-pairs figures (reported)

def test_all_pairs_figures_are_reported_not_judged_with_the_reason():
    sch = balance.read_schematic(PLB_CDL, "omtile_plb")
    p = spec.cell("omtile_plb")
    cf = {("O", "S"): 0.0119, ("Obar", "Sbar"): 0.0473, ("O", "Sbar"): 0.0473, ("Obar", "S"): 0.0119,
          ("O", "VSS"): 0.3, ("Obar", "VSS"): 0.3, ("S", "VSS"): 1.0, ("Sbar", "VSS"): 1.0}
    tf = {n: sum(v for k, v in cf.items() if n in k) for n in {n for k in cf for n in k}}
    tf |= {n: 0.4 for n in ("A", "Abar", "B", "Bbar")}
    known = set(p["ports"]) | set(OWN)
    a = balance.all_pairs_report(cf, tf, p, LIM, known, sch)
    assert a["judged"] is False and a["symmetry"] is False and a["past_limit"] == 2     # O-S, O-Sbar
    assert a["why"].startswith("Not judged: exchanging the rails of every pair at once is not a symmetry")
    assert "device MM1" in a["why"]
    assert "id" not in a["rows"][0] and "gated" not in a["rows"][0]
    # under the PLB's own images the same couplings meet the limit
    j = balance.judge_couplings(cf, tf, p, LIM, balance.cell_images(p), known)
    assert all(x["ok"] for x in j["rows"] if x["gated"]) and j["problems"] == []


# ------------------------------------------------------------------ the names of the extracted nets

def test_names_need_the_pex_runs_own_lvs_database(tmp_path):
    """A netlist without the kpex LVS database beside it (an extraction without the schematic)
    has no names: the step fails rather than judging unnamed nets."""
    p = write_case(tmp_path, "internal.spice", DRV_BASE)
    with pytest.raises(SignoffError, match="0 kpex LVS databases of drv"):
        balance.extracted_names(p, "drv", {"Y", "N1"})


def test_a_missing_or_garbled_lvs_database_fails(tmp_path):
    with pytest.raises(SignoffError, match="missing"):
        balance.lvs_names(tmp_path / "none.lvsdb", "drv", {"Y"})
    g = tmp_path / "garbled.lvsdb"
    g.write_text("#%lvsdb-klayout\nJ(\n W(drv\n")
    with pytest.raises(SignoffError):
        balance.lvs_names(g, "drv", {"Y"})


def test_kit_mux_internal_nets_take_schematic_names(tmp_path):
    """The whole route on a layout with unlabelled internal nets (the kit's sg13g2_mux2_1, read
    from the kit): kpex names them $<n>; the cross-reference of the same run's LVS (with the
    schematic) names every one."""
    from omtile.signoff import compare
    cell = "sg13g2_mux2_1"
    f = compare.kit_files()
    gds = compare.kit_cell_gds(cell, tmp_path / "mux.gds")
    sch = balance.read_schematic(f["cdl"], cell)
    r = pex.extract(gds, cell, tmp_path / "pex", f["cdl"], None)
    net = pex.parse_netlist(Path(r["netlist"]), cell)
    unnamed = {n for k in net["coupling_ff"] for n in k if n.startswith("$")}
    assert len(unnamed) >= 4
    xn = balance.extracted_names(Path(r["netlist"]), cell, sch["nets"])
    assert xn["unnamed"] == [] and set(xn["names"]) == unnamed
    assert set(xn["names"].values()) <= sch["nets"] - set(sch["ports"])
    assert len(set(xn["names"].values())) == len(unnamed)
    cf = balance.renamed(net["coupling_ff"], xn["names"])
    assert sum(cf.values()) == pytest.approx(sum(net["coupling_ff"].values()))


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
        balance.judge_couplings(net["coupling_ff"], caps, PAIRS_CELL, LIM, balance.cell_images(PAIRS_CELL),
                                set(PAIRS_CELL["ports"]) | set(OWN))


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

def test_unmet_findings_name_each_coupling_miss_once_per_coupling(tmp_path):
    r = judged(tmp_path, O_S=0.06)               # O-S misses under both images: one finding
    r2 = judged(tmp_path, "internal.spice", DRV_CELL)
    b = tmp_path / "build"
    for c in unmet.cells():
        (b / "results" / c).mkdir(parents=True)
        for s in unmet.steps():
            (b / "results" / c / f"{s}.json").write_text(json.dumps({"verdict": "pass"}))
    res = {"verdict": "pass", "limit": 0.01, "pairs": [], "couplings": {**r, "unknown": r2["unknown"]}}
    (b / "results" / CELL / "balance.json").write_text(json.dumps(res))
    found = unmet.findings(b, [CELL])
    ids = [x["id"] for x in found]
    assert len(ids) == len(set(ids))
    f = {x["id"]: x["text"] for x in found}
    assert f"under the swap of {IM_S}: C(O, S) 0.0600 fF vs its image C(O, Sbar) 0.0400 fF" in f["coupling-cell-O-S"]
    assert f"under the swap of {IM_O}: C(O, S) 0.0600 fF vs its image C(Obar, S) 0.0400 fF" in f["coupling-cell-O-S"]
    assert "(gated: fails the step)" in f["coupling-cell-O-S"]
    assert "coupling-drv-EV-$7" in f and "no schematic name for $7" in f["coupling-drv-EV-$7"]


# ------------------------------------------------------------------ the PLB's balance step on its own extraction

@pytest.fixture(scope="module")
def plb_flow(tmp_path_factory):
    """The PLB's gds and pex steps in a build of their own (the balance step reads their results)."""
    from omtile import flow, runinfo
    b = tmp_path_factory.mktemp("plb")
    f = flow.Flow(b, "omtile_plb")
    for s in ("gds", "pex"):
        r = getattr(f, f"step_{s}")()
        out = runinfo.result_path(s, f.b, f.cell)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(r))
    return f


def test_plb_balance_step_on_its_extraction(plb_flow):
    f = plb_flow
    r = f.step_balance()
    assert r["verdict"] == "pass", r["problems"]
    assert [s["ok"] for s in r["symmetry"]] == [True, True]
    cj = r["couplings"]
    gated = [x for x in cj["rows"] if x["gated"]]
    assert gated and all(x["ok"] for x in gated) and cj["unknown"] == []
    assert cj["statements"] and r["extracted_names"]["unnamed"] == []
    assert r["crosscheck"]["failed"] == [] and r["crosscheck"]["couplings_failed"] == []
    ap = r["all_pairs"]
    assert ap["judged"] is False and ap["symmetry"] is False and ap["past_limit"] >= 1
    assert all(x["image_of"] == "S/Sbar" for x in cj["rows"] if not x["ok"])


def test_plb_balance_step_fails_on_a_stated_swap_that_is_not_a_symmetry(plb_flow):
    import copy
    f = copy.copy(plb_flow)
    f.p = {**f.p, "images": [{"pairs": ["O", "A", "B"], "swap": {"O": "Obar", "A": "Abar", "B": "Bbar"}},
                             {"pairs": ["S"], "swap": {"S": "Sbar"}}]}
    r = f.step_balance()
    assert r["verdict"] == "fail"
    assert any("swap of S/Sbar is not a symmetry of the schematic omtile_plb: device MM1 " in p for p in r["problems"])


# ------------------------------------------------------------------ the PLB (the whole flow)

def test_real_plb_couplings_are_judged_and_crosschecked(signoff_build):
    r = result(signoff_build, "balance")
    cj = r["couplings"]
    assert cj["limit"] == LIM and r["crosscheck"]["rel"] == XREL
    assert all(s["ok"] for s in r["symmetry"]) and len(r["symmetry"]) == 2
    assert cj["rows"] and cj["unknown"] == [] and r["crosscheck"]["couplings_failed"] == []
    assert r["crosscheck"]["couplings_checked"] >= len(cj["rows"])
    assert r["all_pairs"]["judged"] is False and r["all_pairs"]["why"].startswith("Not judged")
