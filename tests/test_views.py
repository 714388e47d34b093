"""LEF, Liberty and specify views (omtile.signoff.views): writers, parsers and checks.

The GDS is built into a temporary folder; the characterisation inputs are samples written as
JSON, not simulated, in tests/cases/views (char_typ.json, char_slow.json).
"""
from __future__ import annotations

import copy
import json
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import CELL
from omtile import spec, tech
from omtile.cells import plb
from omtile.signoff import views as v

CASES = Path(__file__).parent / "cases" / "views"
CDL = spec.ROOT / "cells" / "omtile_plb" / "omtile_plb.cdl"


# ------------------------------------------------------------------------------ fixtures

@pytest.fixture(scope="module")
def gds(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("gds") / "omtile_plb.gds"
    plb.build(out)
    return out


@pytest.fixture(scope="module")
def lef(gds, tmp_path_factory) -> Path:
    return v.write_lef(gds, CDL, tmp_path_factory.mktemp("lef") / "omtile_plb.lef")


def char(corner: str) -> dict:
    return json.loads((CASES / f"char_{corner}.json").read_text())


@pytest.fixture(autouse=True)
def sample_axes(monkeypatch):
    """The samples in tests/cases/views (written for these tests, not simulation results) are
    3 x 3 tables on their own axes; the
    writer checks a characterisation against the spec's axes, so these tests set the loaded
    spec's axes to the samples' (the committed Liberty is compared with the real spec in
    test_spec.py)."""
    b = spec.load()["bench"]
    monkeypatch.setitem(b, "slews_ps", [20.0, 80.0, 320.0])
    monkeypatch.setitem(b, "loads_ff", [1.0, 4.0, 16.0])


@pytest.fixture
def limits(monkeypatch):
    """The tolerances these tests are written for (1 %, 0.5 ps), set in the loaded spec."""
    lim = spec.load()["limits"]
    monkeypatch.setitem(lim, "liberty_regen_rel", 0.01)
    monkeypatch.setitem(lim, "liberty_regen_abs_ps", 0.5)
    return lim


@pytest.fixture
def bench_point(monkeypatch):
    """The bench point (50 ps slew, 5 fF load) of the specify values computed from the sample
    tables in tests/cases/views."""
    b = spec.load()["bench"]
    monkeypatch.setitem(b, "input_slew_ps", 50.0)
    monkeypatch.setitem(b, "load_ff", 5.0)
    return b


@pytest.fixture
def libs(tmp_path) -> tuple[Path, Path]:
    return (v.write_liberty(char("typ"), tmp_path / "typ.lib"),
            v.write_liberty(char("slow"), tmp_path / "slow.lib"))


def um(x: float) -> str:
    return f"{x:.3f}"


def edited(src: Path, dst: Path, old: str, new: str, count: int = 1) -> Path:
    text = src.read_text()
    assert old in text, f"{old!r} not in {src.name}"
    dst.write_text(text.replace(old, new, count))
    return dst


def pin_rect(lef_path: Path, pin: str, tallest: bool = False) -> tuple[str, list[float]]:
    """(the RECT line, its four numbers) of the first RECT of PIN pin, or of its tallest."""
    text = lef_path.read_text()
    block = text[text.index(f"  PIN {pin}\n"):text.index(f"  END {pin}\n")]
    lines = [l for l in block.splitlines() if l.strip().startswith("RECT")]
    nums = [[float(x) for x in l.split()[1:5]] for l in lines]
    k = max(range(len(lines)), key=lambda i: nums[i][3] - nums[i][1]) if tallest else 0
    return lines[k], nums[k]


# ------------------------------------------------------------------------------ LEF

def test_lef_regenerates_identically(gds, lef, tmp_path):
    again = v.write_lef(gds, CDL, tmp_path / "again.lef")
    assert again.read_bytes() == lef.read_bytes()
    assert v.check_lef(lef, gds, CDL) == []


def test_lef_content(gds, lef):
    t = spec.load()["template"]
    d = v.parse_lef(lef)
    m = d["macros"]["omtile_plb"]
    assert m["size"] == (t["pitch_x"], t["pitch_y"])
    assert d["sites"][v.SITE_NAME]["size"] == (t["track_grid"], t["pitch_y"])
    assert d["sites"][v.SITE_NAME]["class"] == "CORE"
    assert m["site"] == v.SITE_NAME and m["class"] == "CORE" and m["symmetry"] == ["X", "Y"]
    assert m["origin"] == (0.0, 0.0)
    # pins in CDL order, directions from *.PININFO, supplies POWER/GROUND
    assert list(m["pins"]) == spec.cell(CELL)["ports"]
    assert m["pins"]["A"]["direction"] == "INPUT" and m["pins"]["A"]["use"] == "SIGNAL"
    assert m["pins"]["O"]["direction"] == "OUTPUT"
    assert m["pins"]["VDD"]["use"] == "POWER" and m["pins"]["VSS"]["use"] == "GROUND"
    assert m["pins"]["VDD"]["direction"] == "INOUT"
    assert {r[0] for r in m["pins"]["O"]["rects"]} == {"Metal2"}
    # the leaf draws no metal of another net's: no global pair, no Metal3; Metal1 obstructions
    # only (the other nets' metal is each net's own pin); Metal2 is O and Obar alone
    layers = {r[0] for r in m["obs"]}
    assert layers <= {"Metal1"}
    assert {r[0] for p in m["pins"].values() for r in p["rects"]} == {"Metal1", "Metal2"}
    # OBS and pins together cover exactly the drawn metal, without overlapping
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    for metal in ("Metal1", "Metal2", "Metal3"):
        li = ly.find_layer(*tech.layer(metal))
        drawn = kdb.Region(top.begin_shapes_rec(li)) if li is not None else kdb.Region()   # no such layer drawn
        drawn.merge()

        def region(rects):
            r = kdb.Region()
            for layer, x0, y0, x1, y1 in rects:
                if layer == metal:
                    r.insert(kdb.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
            return r

        pins = region([r for p in m["pins"].values() for r in p["rects"]])
        obs = region(m["obs"])
        assert (obs & pins).is_empty(), metal
        assert ((obs + pins) ^ drawn).is_empty(), metal
    # numbers printed with three decimals
    assert all(re.fullmatch(r"-?\d+\.\d{3}", x)
               for l in lef.read_text().splitlines() if l.strip().startswith("RECT")
               for x in l.split()[1:5])


def test_lef_pin_moved_off_its_shape_is_caught(gds, lef, tmp_path):
    line, (x0, y0, x1, y1) = pin_rect(lef, "A")
    moved = line.replace(f"{um(y0)} {um(x1)} {um(y1)}", f"{um(y0 + 0.5)} {um(x1)} {um(y1 + 0.5)}")
    bad = edited(lef, tmp_path / "moved.lef", line, moved)
    problems = v.check_lef(bad, gds, CDL)
    # (b) names the pin on its own, besides the (a) text difference
    assert any(p.startswith("pin A:") and "not inside" in p for p in problems), problems
    assert any(p.startswith("diff:") for p in problems), problems
    assert not any(p.startswith("pin Abar") for p in problems)


def test_lef_rect_moved_inside_its_shape_is_a_text_difference(gds, lef, tmp_path):
    line, (x0, y0, x1, y1) = pin_rect(lef, "B", tallest=True)
    assert y1 - y0 > 1.0
    inner = line.replace(f"{um(y0)} {um(x1)} {um(y1)}", f"{um(y0 + 0.5)} {um(x1)} {um(y1 - 0.5)}")
    bad = edited(lef, tmp_path / "inner.lef", line, inner)
    problems = v.check_lef(bad, gds, CDL)
    assert not any(p.startswith("pin ") for p in problems), problems
    assert any(p.startswith("diff:") and "RECT" in p for p in problems), problems


def test_lef_size_wrong_is_caught(gds, lef, tmp_path):
    t = spec.load()["template"]
    good = f"SIZE {um(t['pitch_x'])} BY {um(t['pitch_y'])} ;\n  SYMMETRY X Y"
    bad = edited(lef, tmp_path / "size.lef", good,
                 f"SIZE {um(t['pitch_x'] + t['track_grid'])} BY {um(t['pitch_y'])} ;\n  SYMMETRY X Y")
    problems = v.check_lef(bad, gds, CDL)
    assert any(p.startswith("size: MACRO omtile_plb") for p in problems), problems


@pytest.mark.parametrize("dx,dy", [(10, 0), (-10, 0), (0, 10), (0, -10)], ids=["wider", "narrower", "taller", "shorter"])
def test_lef_writer_refuses_boundary_off_the_site_grid(gds, tmp_path, dx, dy):
    """A row cell is pitch_y tall and a multiple of track_grid wide: 10 nm off either way fails."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    sh = top.shapes(ly.find_layer(*tech.layer("prBoundary.boundary")))
    box = next(iter(sh.each())).bbox()
    sh.clear()
    sh.insert(kdb.Box(box.left, box.bottom, box.right + dx, box.top + dy))
    off = tmp_path / "off.gds"
    ly.write(str(off))
    with pytest.raises(v.ViewError, match="multiple of track_grid"):
        v.write_lef(off, CDL, tmp_path / "off.lef")


def test_lef_site_is_one_track_by_the_row_height(lef):
    t = spec.load()["template"]
    site = v.parse_lef(lef)["sites"][v.SITE_NAME]
    assert tuple(site["size"]) == pytest.approx((t["track_grid"], t["pitch_y"]))


def test_lef_writer_refuses_unlabelled_pin_shape(gds, tmp_path):
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    texts = top.shapes(ly.find_layer(*tech.layer("Metal1.text")))
    for s in list(texts.each()):
        if s.text.string == "S":
            texts.erase(s)
    nolabel = tmp_path / "nolabel.gds"
    ly.write(str(nolabel))
    with pytest.raises(v.ViewError, match="carries no label"):
        v.write_lef(nolabel, CDL, tmp_path / "nolabel.lef")


def test_lef_missing_pin_is_caught(gds, lef, tmp_path):
    text = lef.read_text()
    start, end = text.index("  PIN Sbar\n"), text.index("  END Sbar\n") + len("  END Sbar\n")
    bad = tmp_path / "nopin.lef"
    bad.write_text(text[:start] + text[end:])
    problems = v.check_lef(bad, gds, CDL)
    assert "ports: CDL port Sbar has no PIN in the LEF" in problems, problems


def test_lef_wrong_direction_is_caught(gds, lef, tmp_path):
    text = lef.read_text()
    i = text.index("  PIN O\n")
    bad = tmp_path / "dir.lef"
    bad.write_text(text[:i] + text[i:].replace("DIRECTION OUTPUT", "DIRECTION INPUT", 1))
    problems = v.check_lef(bad, gds, CDL)
    assert any(p.startswith("ports: PIN O DIRECTION INPUT") for p in problems), problems


def test_lef_missing_empty_garbled_raise(gds, lef, tmp_path):
    with pytest.raises(v.ViewError, match="not found"):
        v.check_lef(tmp_path / "none.lef", gds, CDL)
    empty = tmp_path / "empty.lef"
    empty.write_text("")
    with pytest.raises(v.ViewError, match="empty"):
        v.check_lef(empty, gds, CDL)
    text = lef.read_text()
    garbled = {
        "noend": text.replace("  END A\n", "", 1),                     # PIN A never closed
        "truncated": text[: len(text) // 2],
        "badnum": text.replace("RECT 0.", "RECT 0.x", 1),
        "shortrect": re.sub(r"(RECT \S+ \S+ \S+) \S+ ;", r"\1 ;", text, count=1),
        "noport": text.replace("    PORT\n", "", 1),
        "badkeyword": text.replace("DIRECTION INPUT", "DIRECTON INPUT", 1),
    }
    for name, t in garbled.items():
        assert t != text, name
        p = tmp_path / f"{name}.lef"
        p.write_text(t)
        with pytest.raises(v.ViewError):
            v.check_lef(p, gds, CDL)
        with pytest.raises(v.ViewError):
            v.parse_lef(p)
    # END LIBRARY is optional in LEF 5.8 (both readers accept its absence): a text difference
    p = tmp_path / "noendlib.lef"
    p.write_text(text.replace("END LIBRARY", ""))
    assert any(x.startswith("diff:") and "END LIBRARY" in x for x in v.check_lef(p, gds, CDL))


def test_lef_reader_error_names_the_line(lef, tmp_path):
    """A garbled RECT: the reader's message names the line it is on (counted from 1)."""
    lines = lef.read_text().splitlines(keepends=True)
    k = next(i for i, l in enumerate(lines) if l.strip().startswith("RECT") and i > 20)
    lines[k] = lines[k].replace("RECT ", "RECT x", 1)
    p = tmp_path / "badline.lef"
    p.write_text("".join(lines))
    with pytest.raises(v.ViewError, match=rf"line={k + 1}\b"):
        v.parse_lef(p)


# ------------------------------------------------------------------------------ Liberty

def test_liberty_write_parse_check_self(libs, limits):
    for lib in libs:
        assert v.check_liberty(lib, lib) == []


def test_liberty_content(libs):
    typ = v.parse_liberty(libs[0])
    assert typ["args"] == ["omtile_typ_1p20V_25C"]
    a = typ["attrs"]
    assert a["time_unit"] == "1ns" and a["leakage_power_unit"] == "1nW" and a["current_unit"] == "1mA"
    assert a["voltage_unit"] == "1V" and a["pulling_resistance_unit"] == "1kohm"
    assert typ["complex"]["capacitive_load_unit"] == [["1", "pf"]]
    b = spec.load()["bench"]
    assert a["slew_lower_threshold_pct_rise"] == pytest.approx(100 * b["slew_lo"])
    assert a["slew_upper_threshold_pct_fall"] == pytest.approx(100 * b["slew_hi"])
    assert a["input_threshold_pct_rise"] == pytest.approx(100 * b["delay_th"])
    assert a["output_threshold_pct_fall"] == pytest.approx(100 * b["delay_th"])
    assert a["nom_voltage"] == 1.2 and a["nom_temperature"] == 25
    oc = next(g for g in typ["groups"] if g["type"] == "operating_conditions")
    assert oc["args"] == ["typ_1p20V_25C"] and oc["attrs"]["voltage"] == 1.2
    tpl = next(g for g in typ["groups"] if g["type"] == "lu_table_template")
    assert tpl["index_1"] == pytest.approx([0.02, 0.08, 0.32])          # ps -> ns
    assert tpl["index_2"] == pytest.approx([0.001, 0.004, 0.016])       # fF -> pF
    assert any(g["type"] == "power_lut_template" for g in typ["groups"])
    cell = next(g for g in typ["groups"] if g["type"] == "cell")
    pins = {g["args"][0]: g for g in cell["groups"] if g["type"] == "pin"}
    assert list(pins) == ["A", "Abar", "B", "Bbar", "S", "Sbar", "O", "Obar"]
    assert pins["S"]["attrs"]["capacitance"] == pytest.approx(1.1e-3)
    fn = spec.cell(CELL)["functions"]
    assert pins["O"]["attrs"]["function"] == fn["O"]
    assert pins["Obar"]["attrs"]["function"] == fn["Obar"]
    mt = spec.limits()["max_transition_ps"] * 1e-3
    assert all(p["attrs"]["max_transition"] == pytest.approx(mt) for p in pins.values())
    timing = [g for g in pins["O"]["groups"] if g["type"] == "timing"]
    assert [(t["attrs"]["related_pin"], t["attrs"]["when"], t["attrs"]["timing_sense"]) for t in timing] == [
        ("A", "!S&Sbar", "positive_unate"), ("B", "S&!Sbar", "positive_unate"),
        ("S", "A&!B", "negative_unate"), ("S", "!A&B", "positive_unate"),
        ("Sbar", "A&!B", "positive_unate"), ("Sbar", "!A&B", "negative_unate")]
    rise = next(t for t in timing[0]["groups"] if t["type"] == "cell_rise")
    c = char("typ")
    for got, want in zip(rise["values"], c["arcs"][0]["cell_rise"], strict=True):
        assert got == pytest.approx([x * 1e-3 for x in want])          # ps -> ns
    power = [g for g in pins["O"]["groups"] if g["type"] == "internal_power"]
    fall_power = next(t for t in power[0]["groups"] if t["type"] == "fall_power")
    for got, want in zip(fall_power["values"], c["arcs"][0]["fall_energy_fj"], strict=True):
        assert got == pytest.approx([x * 1e-3 for x in want])          # fJ -> pJ
    assert cell["attrs"]["area"] == pytest.approx(c["area_um2"])
    assert cell["attrs"]["cell_leakage_power"] == pytest.approx(c["leakage_nw"])


def _regen_vs_changed(tmp_path, change) -> list[str]:
    c = char("typ")
    regen = v.write_liberty(c, tmp_path / "regen.lib")
    c2 = copy.deepcopy(c)
    change(c2)
    committed = v.write_liberty(c2, tmp_path / "committed.lib")
    return v.check_liberty(committed, regen)


def test_liberty_delay_halved_is_caught(tmp_path, limits):
    def halve(c):
        c["arcs"][0]["cell_rise"][1][1] /= 2
    problems = _regen_vs_changed(tmp_path, halve)
    assert len(problems) == 1 and "cell_rise" in problems[0] and "values[1][1]" in problems[0], problems


def test_liberty_delay_tolerance(tmp_path, limits):
    c = char("typ")
    big = c["arcs"][1]["cell_fall"][2][2]            # 55 ps: 1.5 % is 0.825 ps, above 1 % and 0.5 ps
    small = c["arcs"][0]["cell_rise"][0][0]          # 9 ps: 1 % is 0.09 ps, below 0.5 ps
    assert 0.015 * big > max(0.01 * big, 0.5) and 0.01 * small < 0.5

    def scale_big(c2):
        c2["arcs"][1]["cell_fall"][2][2] *= 1.015
    problems = _regen_vs_changed(tmp_path, scale_big)
    assert len(problems) == 1 and "cell_fall" in problems[0] and "values[2][2]" in problems[0], problems

    def small_04(c2):
        c2["arcs"][0]["cell_rise"][0][0] += 0.4
    assert _regen_vs_changed(tmp_path, small_04) == []

    def small_06(c2):
        c2["arcs"][0]["cell_rise"][0][0] += 0.6
    problems = _regen_vs_changed(tmp_path, small_06)
    assert len(problems) == 1 and "values[0][0]" in problems[0], problems

    def transition_06(c2):
        c2["arcs"][2]["rise_transition"][0][0] -= 0.6
    problems = _regen_vs_changed(tmp_path, transition_06)
    assert len(problems) == 1 and "rise_transition" in problems[0], problems


def test_liberty_tolerances_come_from_the_spec(tmp_path, limits):
    def small_06(c2):
        c2["arcs"][0]["cell_rise"][0][0] += 0.6
    assert _regen_vs_changed(tmp_path, small_06)
    limits["liberty_regen_abs_ps"] = 1.0
    assert _regen_vs_changed(tmp_path, small_06) == []


def test_liberty_other_figures_relative(tmp_path, limits):
    def cap(c2):
        c2["pin_cap_ff"]["B"] *= 1.02
    problems = _regen_vs_changed(tmp_path, cap)
    assert len(problems) == 1 and "pin(B)/capacitance" in problems[0], problems

    def cap_small(c2):
        c2["pin_cap_ff"]["B"] *= 1.005
    assert _regen_vs_changed(tmp_path, cap_small) == []

    def energy(c2):
        c2["arcs"][3]["rise_energy_fj"][2][0] *= 1.02
    problems = _regen_vs_changed(tmp_path, energy)
    assert len(problems) == 1 and "rise_power" in problems[0], problems

    def leak(c2):
        c2["leakage_nw"] *= 1.02
    problems = _regen_vs_changed(tmp_path, leak)
    assert len(problems) == 1 and "cell_leakage_power" in problems[0], problems

    def area(c2):
        c2["area_um2"] *= 1.02
    problems = _regen_vs_changed(tmp_path, area)
    assert len(problems) == 1 and "area" in problems[0], problems


def test_liberty_missing_table_arc_pin_attribute(libs, tmp_path, limits, monkeypatch):
    typ = libs[0]
    text = typ.read_text()
    no_table = re.sub(r"\n\s*cell_rise \(\w+\) \{[^{}]*\}", "", text, count=1)
    assert no_table != text
    p = tmp_path / "no_table.lib"
    p.write_text(no_table)
    problems = v.check_liberty(p, typ)
    assert any(x.startswith("missing in committed:") and x.endswith("/cell_rise(omtile_delay_3x3)")
               for x in problems), problems
    # and the other way round
    problems = v.check_liberty(typ, p)
    assert any(x.startswith("missing in regenerated:") and "cell_rise" in x for x in problems), problems

    # the writer refuses a characterisation without every arc of the spec: the arc is dropped
    # from the spec too, after the regenerated library is written with all of them
    regen = v.write_liberty(char("typ"), tmp_path / "regen_all.lib")
    all_arcs = spec.cell(CELL)["arcs"]
    monkeypatch.setitem(spec.cell(CELL), "arcs", [a for a in all_arcs if a["related"] != "B"])
    c2 = char("typ")
    del c2["arcs"][1]
    problems = v.check_liberty(v.write_liberty(c2, tmp_path / "no_arc.lib"), regen)
    assert any("missing in committed" in x and "timing(related_pin=B" in x for x in problems), problems
    monkeypatch.setitem(spec.cell(CELL), "arcs", all_arcs)

    no_attr = tmp_path / "no_attr.lib"
    no_attr.write_text(text.replace("      max_capacitance : 0.016;\n", "", 1))
    problems = v.check_liberty(no_attr, typ)
    assert problems == ["missing in committed: library/cell(omtile_plb)/pin(O)/max_capacitance"], problems

    no_pin = tmp_path / "no_pin.lib"
    no_pin.write_text(re.sub(r"\n    pin \(Sbar\) \{[^{}]*\}", "", text, count=1))
    problems = v.check_liberty(no_pin, typ)
    assert problems == ["missing in committed: library/cell(omtile_plb)/pin(Sbar)"], problems

    changed = tmp_path / "function.lib"
    fo = spec.cell(CELL)["functions"]["O"]
    changed.write_text(text.replace(f'"{fo}"', '"(S&A)|(!S&B)"'))
    problems = v.check_liberty(changed, typ)
    assert len(problems) == 1 and "pin(O)/function" in problems[0], problems


def test_liberty_garbled_raises(libs, tmp_path):
    text = libs[0].read_text()
    rows = re.search(r'values \( \\\n\s*"([^"]*)"', text)
    first_row = rows.group(1)
    garbled = {
        "unbalanced_open": text.rstrip()[:-1],                                  # last '}' gone
        "unbalanced_close": text + "}\n",
        "short_row": text.replace(f'"{first_row}"', '"' + first_row.rsplit(",", 1)[0] + '"', 1),
        "long_row": text.replace(f'"{first_row}"', f'"{first_row}, 0.1"', 1),
        "row_missing": re.sub(r'(values \( \\\n)\s*"[^"]*", \\\n', r"\1", text, count=1),
        "bad_number": text.replace(f'"{first_row}"', '"' + first_row.replace("0.", "0.x", 1) + '"', 1),
        "bad_attr_number": text.replace("area : 12.9024;", "area : 12.9.024;"),
        "unterminated_string": text.replace('when : "!S&Sbar";', 'when : "!S&Sbar;', 1),
        "brace_for_colon": text.replace("area : 12.9024;", "area { 12.9024;"),
        "two_libraries": text + text,
    }
    for name, t in garbled.items():
        assert t != text, name
        p = tmp_path / f"{name}.lib"
        p.write_text(t)
        with pytest.raises(v.ViewError):
            v.parse_liberty(p)
        with pytest.raises(v.ViewError):
            v.check_liberty(p, libs[0])
    with pytest.raises(v.ViewError, match="not found"):
        v.parse_liberty(tmp_path / "none.lib")
    (tmp_path / "empty.lib").write_text("  \n")
    with pytest.raises(v.ViewError, match="empty"):
        v.parse_liberty(tmp_path / "empty.lib")


def test_liberty_reader_error_names_the_line(libs, tmp_path):
    """A parse error reports the line it is on, counted from 1 (the reader counts from 0)."""
    lines = libs[0].read_text().splitlines(keepends=True)
    for k in (next(i for i, l in enumerate(lines) if "area :" in l),
              next(i for i, l in enumerate(lines) if "timing_type :" in l)):
        bad = list(lines)
        bad[k] = bad[k].replace(" : ", " : {", 1)
        p = tmp_path / f"line{k}.lib"
        p.write_text("".join(bad))
        with pytest.raises(v.ViewError, match=rf" line {k + 1}: "):
            v.parse_liberty(p)


def test_liberty_missing_semicolon_is_accepted_by_the_reader(libs, tmp_path):
    """liberty-parser, like the Liberty readers of the field, accepts a simple attribute without
    its ';' at the end of a line: the value is read the same, so this is not a difference."""
    text = libs[0].read_text()
    p = tmp_path / "nosemi.lib"
    p.write_text(text.replace("area : 12.9024;", "area : 12.9024"))
    assert v.check_liberty(p, libs[0]) == []


def test_liberty_writer_refuses_bad_input(tmp_path):
    c = char("typ")
    c["arcs"][0]["cell_rise"][0] = c["arcs"][0]["cell_rise"][0][:2]
    with pytest.raises(v.ViewError, match="not 3 x 3"):
        v.write_liberty(c, tmp_path / "x.lib")
    c = char("typ")
    c["liberty_name"] = "slow_1p08V_125C"
    with pytest.raises(v.ViewError, match="liberty_name"):
        v.write_liberty(c, tmp_path / "x.lib")
    c = char("typ")
    del c["pin_cap_ff"]["Sbar"]
    with pytest.raises(v.ViewError, match="pin_cap_ff"):
        v.write_liberty(c, tmp_path / "x.lib")
    c = char("typ")
    del c["arcs"][-1]                                   # a select arc of the spec missing
    with pytest.raises(v.ViewError, match="of the spec missing"):
        v.write_liberty(c, tmp_path / "x.lib")
    c = char("typ")
    c["arcs"][4]["timing_sense"] = "positive_unate"     # S->O when A&!B is negative_unate
    with pytest.raises(v.ViewError, match="timing_sense"):
        v.write_liberty(c, tmp_path / "x.lib")


# ------------------------------------------------------------------------------ interpolation

def test_interpolation_picks_the_right_entries():
    i1, i2 = [0.02, 0.08, 0.32], [0.001, 0.004, 0.016]
    vals = [[1.0, 2.0, 3.0], [10.0, 20.0, 30.0], [100.0, 200.0, 300.0]]
    for i, x1 in enumerate(i1):
        for j, x2 in enumerate(i2):
            assert v.interpolate(i1, i2, vals, x1, x2) == pytest.approx(vals[i][j])
    # between the first two rows (half way) and the last two columns (1/12 of the way)
    assert v.interpolate(i1, i2, vals, 0.05, 0.005) == pytest.approx(
        0.5 * (2.0 + (3.0 - 2.0) / 12) + 0.5 * (20.0 + (30.0 - 20.0) / 12))
    # the last interval of each index
    assert v.interpolate(i1, i2, vals, 0.2, 0.01) == pytest.approx(
        0.5 * (0.5 * 20.0 + 0.5 * 30.0) + 0.5 * (0.5 * 200.0 + 0.5 * 300.0))
    with pytest.raises(v.ViewError, match="outside"):
        v.interpolate(i1, i2, vals, 0.005, 0.32)            # indices swapped: outside the table


def _bilinear_by_hand(table, slews, loads, s, l):
    """Independent of views.interpolate: locate the cell, weight the four corners."""
    i = max(k for k in range(len(slews) - 1) if slews[k] <= s)
    j = max(k for k in range(len(loads) - 1) if loads[k] <= l)
    t = (s - slews[i]) / (slews[i + 1] - slews[i])
    u = (l - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - t) * (1 - u) * table[i][j] + (1 - t) * u * table[i][j + 1]
            + t * (1 - u) * table[i + 1][j] + t * u * table[i + 1][j + 1])


# ------------------------------------------------------------------------------ specify

def specify_lines(text: str) -> dict[str, str]:
    """{"A => O": delays, "if (A&!B) S => O": delays, ...} in the block's order."""
    return {(f"if ({m.group(1)}) " if m.group(1) else "") + m.group(2): m.group(3)
            for m in re.finditer(r"(?:if \(([^()]*)\) )?\((\w+ => \w+)\) = \(([^)]*)\);", text)}


def test_specify_matches_hand_computed_values(libs, bench_point):
    typ, slow = libs
    got = specify_lines(v.specify_text(typ, slow))
    # at 50 ps (half way from 20 to 80) and 5 fF (1/12 of the way from 4 to 16):
    #   A->O typ  rise 0.5*(12+12/12) + 0.5*(18+12/12) = 16.0    fall 0.5*(9+8.4/12) + 0.5*(14+8.4/12) = 12.2
    #   A->O slow rise 0.5*(21.6+21.6/12) + 0.5*(31.6+21.6/12) = 28.4
    #             fall 0.5*(16.2+15.6/12) + 0.5*(24.6+15.6/12) = 21.7
    #   B->O typ  rise 0.5*(10+8.4/12) + 0.5*(15+8.4/12) = 13.2  fall 0.5*(13+12/12) + 0.5*(19+12/12) = 17.0
    #   B->O slow rise 0.5*(18+15.6/12) + 0.5*(26.6+15.6/12) = 23.6
    #             fall 0.5*(23.4+21.6/12) + 0.5*(33.9+21.6/12) = 30.45
    # A->O rises later than it falls, B->O the other way round; slow is later than typ.
    assert got["A => O"] == "16.000:16.000:28.400, 12.200:12.200:21.700"
    assert got["B => O"] == "13.200:13.200:23.600, 17.000:17.000:30.450"
    assert got["Abar => Obar"] == "16.100:16.100:28.600, 12.300:12.300:21.900"
    assert got["Bbar => Obar"] == "13.300:13.300:23.800, 17.100:17.100:30.650"
    plain = [k for k in got if not k.startswith("if ")]
    assert plain == ["A => O", "B => O", "Abar => Obar", "Bbar => Obar"]
    # the select arcs: one state-dependent path per timing group, its condition the when
    assert sorted(k for k in got if k.startswith("if ")) == sorted(
        f"if ({a['when']}) {a['related']} => {a['out']}" for a in spec.cell(CELL)["arcs"][4:])
    # the libraries given the other way round: the slow figures become typ (and min)
    swapped = specify_lines(v.specify_text(slow, typ))
    assert swapped["A => O"] == "28.400:28.400:16.000, 21.700:21.700:12.200"
    assert swapped["B => O"] == "23.600:23.600:13.200, 30.450:30.450:17.000"


def test_specify_at_the_spec_bench_point(libs):
    """At the spec's own bench point, against a separate bilinear interpolation of the JSON."""
    b = spec.load()["bench"]
    got = specify_lines(v.specify_text(*libs))
    t, s = char("typ"), char("slow")
    n = {}
    for a in t["arcs"]:
        n[(a["related_pin"], a["pin"])] = n.get((a["related_pin"], a["pin"]), 0) + 1
    assert len(got) == len(t["arcs"])
    for at, as_ in zip(t["arcs"], s["arcs"], strict=True):
        f = [_bilinear_by_hand(a[k], t["slews_ps"], t["loads_ff"], b["input_slew_ps"], b["load_ff"])
             for a in (at, as_) for k in ("cell_rise", "cell_fall")]
        rt, ft, rs, fs = f
        cond = f"if ({at['when']}) " if n[(at["related_pin"], at["pin"])] > 1 else ""
        assert got[f"{cond}{at['related_pin']} => {at['pin']}"] == \
            f"{rt:.3f}:{rt:.3f}:{rs:.3f}, {ft:.3f}:{ft:.3f}:{fs:.3f}"


MODEL = """`timescale 1ps/1fs
module omtile_plb (A, Abar, B, Bbar, S, Sbar, O, Obar);
  input  A, Abar, B, Bbar, S, Sbar;
  output O, Obar;
  assign O = A;
  assign Obar = Abar;

// specify: generated from the Liberty, do not edit below
  specify
    (A => O) = (0, 0);
  endspecify
// specify: end

endmodule
"""


def test_specify_write_and_check(libs, tmp_path):
    model = tmp_path / "omtile_plb.v"
    model.write_text(MODEL)
    assert v.check_specify(model, *libs)                       # the placeholder block differs
    v.write_specify(model, *libs)
    text = model.read_text()
    assert text.startswith(MODEL.split("// specify:")[0])
    assert text.endswith("// specify: end\n\nendmodule\n")
    assert v.specify_text(*libs) in text
    assert "min = typ (no fast corner yet)" in text
    assert v.check_specify(model, *libs) == []
    v.write_specify(model, *libs)                              # idempotent
    assert model.read_text() == text
    model.write_text(re.sub(r"\(A => O\) = \((\d+)", r"(A => O) = (1\1", text, count=1))
    problems = v.check_specify(model, *libs)
    assert len(problems) == 1 and "(A => O)" in problems[0], problems


def test_specify_missing_marker_raises(libs, tmp_path):
    for marker in (v.SPECIFY_BEGIN, v.SPECIFY_END):
        model = tmp_path / "m.v"
        model.write_text(MODEL.replace(marker + "\n", ""))
        with pytest.raises(v.ViewError, match="expected one"):
            v.write_specify(model, *libs)
        with pytest.raises(v.ViewError, match="expected one"):
            v.check_specify(model, *libs)
    model.write_text(MODEL.replace(v.SPECIFY_END, v.SPECIFY_END + "\n" + v.SPECIFY_END))
    with pytest.raises(v.ViewError):
        v.check_specify(model, *libs)
    with pytest.raises(v.ViewError, match="not found"):
        v.check_specify(tmp_path / "none.v", *libs)


# ------------------------------------------------------------------------------ CLI

def test_cli_exit_codes(gds, lef, libs, tmp_path, capsys):
    assert v.main(["check", "lef", str(lef), "--gds", str(gds), "--cdl", str(CDL)]) == 0
    moved = tmp_path / "moved.lef"
    line, (x0, y0, x1, y1) = pin_rect(lef, "A")
    edited(lef, moved, line, line.replace(um(y0), um(y0 + 0.5)).replace(um(y1), um(y1 + 0.5)))
    assert v.main(["check", "lef", str(moved), "--gds", str(gds), "--cdl", str(CDL)]) == 1
    (tmp_path / "empty.lef").write_text("")
    assert v.main(["check", "lef", str(tmp_path / "empty.lef"), "--gds", str(gds), "--cdl", str(CDL)]) == 2
    out = tmp_path / "cli.lib"
    assert v.main(["liberty", "--char", str(CASES / "char_typ.json"), "--out", str(out)]) == 0
    assert v.main(["check", "liberty", str(out), "--char", str(CASES / "char_typ.json")]) == 0
    assert v.main(["check", "liberty", str(out), "--regenerated", str(libs[0])]) == 0
    assert v.main(["check", "liberty", str(out), "--char", str(CASES / "char_slow.json")]) == 1
    model = tmp_path / "m.v"
    model.write_text(MODEL)
    args = ["--typ", str(libs[0]), "--slow", str(libs[1])]
    assert v.main(["check", "specify", str(model)] + args) == 1
    assert v.main(["specify", "--model", str(model)] + args) == 0
    assert v.main(["check", "specify", str(model)] + args) == 0
    model.write_text("module m; endmodule\n")
    assert v.main(["check", "specify", str(model)] + args) == 2


# ------------------------------------------------------------------------------ limits

def _arc(pin, rise_row0, fall_row0, rows=2):
    """An arc on `pin` whose transition tables have the given first rows (later rows larger)."""
    return {"related_pin": "X", "pin": pin,
            "rise_transition": [rise_row0] + [[v + 1000 for v in rise_row0]] * (rows - 1),
            "fall_transition": [fall_row0] + [[v + 1000 for v in fall_row0]] * (rows - 1)}


def test_max_capacitance_is_the_least_crossing_in_both_orders():
    loads = [1.0, 4.0, 16.0]
    # arc a crosses 500 ps on its rise table half way from 4 to 16 fF (10 fF); arc b on its fall
    # table a quarter of the way from 1 to 4 fF (1.75 fF); rows past the first are not used
    a = _arc("O", [100.0, 300.0, 700.0], [50.0, 100.0, 200.0])
    b = _arc("O", [100.0, 200.0, 300.0], [100.0, 1700.0, 1800.0])
    other = _arc("Obar", [10.0, 20.0, 30.0], [10.0, 20.0, 30.0])
    for arcs in ([a, b, other], [other, b, a]):
        c = {"loads_ff": loads, "arcs": arcs}
        assert v.max_capacitance_ff(c, "O", 500.0) == pytest.approx(1.75)       # not 10 (the max)
        assert v.max_capacitance_ff(c, "Obar", 500.0) == pytest.approx(16.0)    # capped: last index
    c = {"loads_ff": loads, "arcs": [a]}
    assert v.max_capacitance_ff(c, "O", 500.0) == pytest.approx(10.0)
    assert v.max_capacitance_ff(c, "O", 300.0) == pytest.approx(4.0)            # exactly on an entry
    with pytest.raises(v.ViewError, match="past max_transition"):
        v.max_capacitance_ff(c, "O", 99.0)
    with pytest.raises(v.ViewError, match="no arc"):
        v.max_capacitance_ff(c, "Obar", 500.0)


def test_liberty_limits_written(libs):
    typ = v.parse_liberty(libs[0])
    cell = next(g for g in typ["groups"] if g["type"] == "cell")
    pins = {g["args"][0]: g["attrs"] for g in cell["groups"] if g["type"] == "pin"}
    c = char("typ")
    mt = spec.limits()["max_transition_ps"]
    for p in ("O", "Obar"):
        assert pins[p]["max_capacitance"] == pytest.approx(v.max_capacitance_ff(c, p, mt) * 1e-3)
    for p, a in pins.items():
        assert a["max_transition"] == pytest.approx(mt * 1e-3), p
    text = libs[0].read_text()
    for key in ("source", "pin_cap", "select_arcs", "energy", "max_capacitance"):
        first = spec.load()["characterisation"]["pass"][key].split()[:6]
        assert " ".join(first) in " ".join(text.split()), key      # the header states it


# ------------------------------------------------------------------------------ antenna

def test_lef_antenna_written_from_the_layout(gds, lef):
    m = v.parse_lef(lef)["macros"]["omtile_plb"]
    ant = v.antenna_areas(gds)
    ct = spec.cell(CELL)
    for p in ct["ports"]:
        if p in ("VDD", "VSS"):
            continue
        assert m["pins"][p]["antenna_gate"] == pytest.approx(ant[p]["gate"]), p
        assert m["pins"][p]["antenna_diff"] == pytest.approx(ant[p]["diff"]), p
    # the select pins drive gates and touch no diffusion; data pins and outputs the reverse
    for p in ("S", "Sbar"):
        assert m["pins"][p]["antenna_gate"] > 0 and m["pins"][p]["antenna_diff"] == 0
    for p in ("A", "Abar", "B", "Bbar", "O", "Obar"):
        assert m["pins"][p]["antenna_gate"] == 0 and m["pins"][p]["antenna_diff"] > 0


def test_lef_gate_area_against_the_schematic(gds):
    """ANTENNAGATEAREA from the layout against the schematic's W*L of the devices whose gate is
    on the pin (a computation that reads no layout)."""
    from omtile.signoff.pex import spice_lines
    want: dict[str, float] = {}
    for ln in spice_lines(CDL):
        t = ln.split()
        if t and t[0].upper().startswith("M"):
            w = float(re.search(r"\bw=([0-9.]+)u", ln).group(1))
            l = float(re.search(r"\bl=([0-9.]+)u", ln).group(1))
            want[t[2]] = want.get(t[2], 0.0) + w * l
    ant = v.antenna_areas(gds)
    assert set(want) == {"S", "Sbar"}
    for p, a in want.items():
        assert ant[p]["gate"] == pytest.approx(a, rel=spec.limits()["antenna_rel"]), p
