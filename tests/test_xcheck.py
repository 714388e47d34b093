"""Independent benches (omtile.signoff.xcheck): the real crosscheck and resim pass at typ on the
extracted PLB; a halved entry, a rise/fall swap and a pin-capacitance swap fail; the select arcs
(sense, delays, transitions, energy) are rebuilt and a doubled entry, a swapped edge or sense
fails; the pin capacitance of the stated convention (path ON, outputs unloaded) is rebuilt and
the path-off value fails; max_transition and max_capacitance are rebuilt by benches at the
first slew index in both corners and a doubled, halved or min-for-max value fails; a garbled
wrdata dump raises SignoffError; the resim limit holds on each side of both of its terms.

The PLB GDS is built, extracted with klayout-pex and characterised at typ and slow in tmp_path.
"""
from __future__ import annotations

import copy
import re
from pathlib import Path

import pytest

from conftest import CELL
from omtile import spec
from omtile.cells import plb
from omtile.signoff import pex, sim, xcheck
from omtile.signoff.kit import SignoffError

SI, LI = xcheck.GRID_POINT
PLAN = xcheck.plan(spec.cell(CELL))


# ------------------------------------------------------------------------------ fixtures

@pytest.fixture(scope="module")
def netlist(tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("pex")
    gds = d / f"{CELL}.gds"
    plb.build(gds)
    res = pex.extract(gds, CELL, d / "run", ports=spec.cell(CELL)["ports"])
    return Path(res["netlist"])


@pytest.fixture(scope="module")
def char_typ(netlist, tmp_path_factory) -> dict:
    t = spec.load()["template"]
    return sim.characterise(netlist, CELL, "typ", tmp_path_factory.mktemp("char"),
                            round(t["pitch_x"] * t["pitch_y"], 4))


@pytest.fixture(scope="module")
def char_slow(netlist, tmp_path_factory) -> dict:
    t = spec.load()["template"]
    return sim.characterise(netlist, CELL, "slow", tmp_path_factory.mktemp("char_slow"),
                            round(t["pitch_x"] * t["pitch_y"], 4))


@pytest.fixture(scope="module")
def xrun(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("xcheck")


@pytest.fixture(scope="module")
def real(char_typ, netlist, xrun) -> dict:
    return xcheck.crosscheck(char_typ, netlist, xrun)


@pytest.fixture(scope="module")
def dump(real, xrun) -> Path:
    """A real wrdata dump of the crosscheck's A->O waveform bench."""
    p = xrun / "typ" / "wave_A" / xcheck.WRDATA
    assert p.exists(), f"the crosscheck left no dump at {p}"
    return p


def rel() -> float:
    return spec.limits()["crosscheck_rel"]


def arc(char: dict, pin: str) -> dict:
    return next(a for a in char["arcs"] if a["related_pin"] == pin)


def failed(res: dict) -> set[str]:
    return {it["name"] for it in res["items"] if not it["ok"]}


def char_typ_select_arcs(res: dict) -> list[str]:
    """The select-arc tags ("S->O when A&!B") named in a crosscheck result (a data arc's tag has
    no when: its pin has one data arc to its output)."""
    return sorted({it["name"].split(" timing_sense")[0] for it in res["items"]
                   if it["name"].endswith("timing_sense") and " when " in it["name"]})


def sel_arc(char: dict, related: str, out: str, when: str) -> dict:
    return next(a for a in char["arcs"] if (a["related_pin"], a["pin"], a["when"]) == (related, out, when))


# ------------------------------------------------------------------------------ the real runs

def test_real_crosscheck_passes(real):
    assert real["ok"] and real["verdict"] == "pass", [it for it in real["items"] if not it["ok"]]
    assert real["corner"] == "typ" and real["rel"] == rel()
    names = {it["name"] for it in real["items"]}
    for d in PLAN["data_arcs"]:
        pin, out = d["pin"], d["out"]
        for k in xcheck.ENTRIES + ("timing_sense",):
            assert any(n.startswith(f"{pin}->{out} {k}") for n in names), (pin, k)
    for pin in PLAN["inputs"]:
        assert f"pin_cap_ff {pin}" in names
    assert "leakage_nw" in names
    for a in char_typ_select_arcs(real):
        for k in xcheck.ENTRIES + ("timing_sense",):
            assert any(n.startswith(f"{a} {k}") for n in names), (a, k)
    # 3 condition items, 9 per data arc (timing_sense, two input slews, six entries), per select
    # bench state 4 input slews and 7 per select arc (sense, six entries), 6 caps, leakage
    assert len(real["items"]) == 3 + 4 * 9 + 2 * (4 + 4 * 7) + 6 + 1
    # the real agreement leaves a wide margin under the tolerance
    assert real["max_rel_diff"] <= rel() / 5, real["max_rel_diff"]


def test_real_resim_passes(char_typ, netlist, tmp_path):
    r = xcheck.resim(char_typ, netlist, tmp_path)
    want = xcheck.resim_arc(spec.cell(CELL))
    assert (r["pin"], r["out"], r["slew_ps"], r["load_ff"]) == (
        want["pin"], want["out"], want["slew_ps"], want["load_ff"])
    assert r["rise"]["ok"] and r["fall"]["ok"] and r["ok"] and r["verdict"] == "pass", r
    assert r["rise"]["sim_ps"] > 0 and r["fall"]["sim_ps"] > 0


def test_both_corners_pass(char_typ, char_slow, netlist, tmp_path):
    """Both corners cross-check and re-simulate; the wall time is printed as a benchmark, not
    judged (limits are by count)."""
    slow = char_slow
    res = xcheck.run_all([char_typ, slow], netlist, tmp_path / "x")
    assert set(res["corners"]) == set(spec.corners()) == {"typ", "slow"}
    for c, r in res["corners"].items():
        assert r["crosscheck"]["ok"], (c, r["crosscheck"]["failed"])
        assert r["resim"]["ok"], (c, r["resim"])
    assert res["ok"] and res["verdict"] == "pass"
    print(f"xcheck.run_all, two corners: {res['seconds']} s (benchmark, not a gate)")
    # one corner alone is not the whole check
    assert not xcheck.run_all([char_typ], netlist, tmp_path / "y")["ok"]


# ------------------------------------------------------------------------------ faults caught

def test_halved_cell_rise_fails(char_typ, netlist, tmp_path):
    bad = copy.deepcopy(char_typ)
    a = arc(bad, "B")
    a["cell_rise"] = [[v / 2 for v in row] for row in a["cell_rise"]]
    res = xcheck.crosscheck(bad, netlist, tmp_path)
    assert not res["ok"]
    assert failed(res) == {"B->O cell_rise"}


@pytest.mark.parametrize("pair", [("cell_rise", "cell_fall"),
                                  ("rise_transition", "fall_transition"),
                                  ("rise_energy_fj", "fall_energy_fj")])
def test_rise_fall_swap_fails(char_typ, real, pair):
    r, f = pair
    lib_r, lib_f = arc(char_typ, "A")[r][SI][LI], arc(char_typ, "A")[f][SI][LI]
    # the premise: at the crosscheck point rise and fall differ by more than the tolerance
    load = char_typ["loads_ff"][LI]
    e = 0.5 * load * char_typ["vdd"] ** 2 if r.endswith("energy_fj") else 0.0
    assert xcheck.rel_diff(lib_f + e, lib_r + e) > 2 * rel(), (pair, lib_r, lib_f)
    bad = copy.deepcopy(char_typ)
    a = arc(bad, "A")
    a[r], a[f] = a[f], a[r]
    res = xcheck.compare(bad, real["independent"])
    assert not res["ok"]
    assert {n.split(" (")[0] for n in failed(res)} == {f"A->O {r}", f"A->O {f}"}


def test_min_max_pin_cap_swap_fails(char_typ, real):
    """The pin capacitance of one pin replaced by another's, for the closest pair of pins whose
    values differ by more than twice the tolerance (true/complement pins are equal by the
    mirror symmetry, and S/Sbar are balanced, so those swaps are not detectable)."""
    caps = char_typ["pin_cap_ff"]
    pairs = sorted((xcheck.rel_diff(caps[b], caps[a]), a, b) for a in caps for b in caps
                   if a < b and xcheck.rel_diff(caps[b], caps[a]) > 2 * rel())
    assert pairs, caps
    _d, a, b = pairs[0]
    for lo, hi in ((a, b), (b, a)):
        bad = copy.deepcopy(char_typ)
        bad["pin_cap_ff"][lo] = caps[hi]
        res = xcheck.compare(bad, real["independent"])
        assert failed(res) == {f"pin_cap_ff {lo}"}
    bad = copy.deepcopy(char_typ)
    bad["pin_cap_ff"]["A"], bad["pin_cap_ff"]["B"] = caps["B"], caps["A"]
    assert failed(xcheck.compare(bad, real["independent"])) == {"pin_cap_ff A", "pin_cap_ff B"}


def test_leakage_state_for_mean_fails(char_typ, real):
    states = real["independent"]["leakage_states_nw"]
    assert len(states) == 8
    for v in (min(states), max(states)):
        bad = copy.deepcopy(char_typ)
        bad["leakage_nw"] = v
        assert failed(xcheck.compare(bad, real["independent"])) == {"leakage_nw"}


def test_missing_figures_fail(char_typ, real):
    bad = copy.deepcopy(char_typ)
    bad["arcs"] = [a for a in bad["arcs"] if a["related_pin"] != "Bbar"]
    del bad["pin_cap_ff"]["Sbar"]
    del bad["leakage_nw"]
    assert failed(xcheck.compare(bad, real["independent"])) == {
        "Bbar->Obar arc", "pin_cap_ff Sbar", "leakage_nw"}
    bad = copy.deepcopy(char_typ)
    bad["vdd"] = spec.corners()["slow"]["vdd"]
    assert "vdd" in failed(xcheck.compare(bad, real["independent"]))


def test_bench_refuses_bad_arc(netlist, tmp_path):
    with pytest.raises(SignoffError):
        xcheck.waveform_bench(netlist, CELL, "typ", ("A", "Obar"), 80.0, 4.0, tmp_path)
    with pytest.raises(SignoffError):
        xcheck.waveform_bench(netlist, CELL, "typ", "S", 80.0, 4.0, tmp_path)


# ------------------------------------------------------------------------------ wrdata parsing

def _names(p: Path) -> list[str]:
    return p.read_text().splitlines()[0].split()[1:]


def test_real_dump_parses(dump):
    cols = xcheck.read_wrdata(dump, _names(dump))
    assert len(cols) == 1 + len(_names(dump)) and len(cols["time"]) > 100


@pytest.mark.parametrize("fault", ["truncated_row", "text_in_column", "nan", "time_backwards",
                                   "header", "empty", "missing"])
def test_garbled_dump_raises(dump, tmp_path, fault):
    lines = dump.read_text().splitlines()
    names = _names(dump)
    p = tmp_path / "wave.txt"
    if fault == "truncated_row":
        lines[-1] = " ".join(lines[-1].split()[:-1])
    elif fault == "text_in_column":
        t = lines[50].split()
        t[2] = "abc"
        lines[50] = " ".join(t)
    elif fault == "nan":
        t = lines[50].split()
        t[1] = "nan"
        lines[50] = " ".join(t)
    elif fault == "time_backwards":
        lines[50], lines[51] = lines[51], lines[50]
    elif fault == "header":
        names = names[:-1] + ["i(vxx)"]
    elif fault == "empty":
        lines = []
    if fault != "missing":
        p.write_text("\n".join(lines) + "\n")
    with pytest.raises(SignoffError):
        xcheck.read_wrdata(p, names)


# ------------------------------------------------------------------------------ resim limit

def test_within_each_side_each_term():
    lim = spec.limits()
    r, a = lim["resim_rel"], lim["resim_abs_ps"]
    eps = 1e-6
    big = 4 * a / r            # the relative term rules: limit = r * big = 4 a
    small = 0.25 * a / r       # the absolute term rules: limit = a
    for lib, limit in ((big, r * big), (small, a)):
        assert max(r * lib, a) == pytest.approx(limit)
        for sign in (+1, -1):  # sim above, then below the Liberty value
            assert xcheck.within(lib + sign * (limit - eps), lib, r, a)
            assert not xcheck.within(lib + sign * (limit + eps), lib, r, a)


def test_resim_compare_uses_within(char_typ):
    lim = spec.limits()
    r = xcheck.resim_arc(spec.cell(CELL))
    a = next(x for x in char_typ["arcs"] if x["related_pin"] == r["pin"] and x["pin"] == r["out"])
    lib_r = sim.interp2(char_typ["slews_ps"], char_typ["loads_ff"], a["cell_rise"], r["slew_ps"], r["load_ff"])
    lib_f = sim.interp2(char_typ["slews_ps"], char_typ["loads_ff"], a["cell_fall"], r["slew_ps"], r["load_ff"])
    lim_r = max(lim["resim_rel"] * lib_r, lim["resim_abs_ps"])
    w = {"pin": r["pin"], "out": r["out"], "slew_ps": r["slew_ps"], "load_ff": r["load_ff"],
         "cell_rise": lib_r + 0.99 * lim_r, "cell_fall": lib_f}
    assert xcheck.resim_compare(char_typ, w)["ok"]
    w["cell_rise"] = lib_r - 1.01 * lim_r
    res = xcheck.resim_compare(char_typ, w)
    assert not res["ok"] and not res["rise"]["ok"] and res["fall"]["ok"]


# ------------------------------------------------------------------------------ select arcs

SEL = spec.cell(CELL)["arcs"][4]          # a select arc of the spec (S -> O when A&!B)


def test_select_arcs_are_all_rebuilt(real):
    want = sorted(f"{a['related']}->{a['out']} when {a['when']}" for a in spec.cell(CELL)["arcs"] if "partner" in a)
    assert char_typ_select_arcs(real) == want and len(want) == 8


@pytest.mark.parametrize("key", ["cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                 "rise_energy_fj", "fall_energy_fj"])
def test_select_entry_doubled_fails(char_typ, real, key):
    bad = copy.deepcopy(char_typ)
    a = sel_arc(bad, SEL["related"], SEL["out"], SEL["when"])
    a[key] = [[2 * v for v in row] for row in a[key]]
    res = xcheck.compare(bad, real["independent"])
    tag = f"{SEL['related']}->{SEL['out']} when {SEL['when']} {key}"
    assert {n.split(" (")[0] for n in failed(res)} == {tag}


@pytest.mark.parametrize("pair", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                                  ("rise_energy_fj", "fall_energy_fj")])
def test_select_edges_swapped_fail(char_typ, real, pair):
    r, f = pair
    bad = copy.deepcopy(char_typ)
    a = sel_arc(bad, SEL["related"], SEL["out"], SEL["when"])
    assert xcheck.rel_diff(a[r][SI][LI], a[f][SI][LI]) > 2 * rel() or r.endswith("energy_fj")
    a[r], a[f] = a[f], a[r]
    res = xcheck.compare(bad, real["independent"])
    tag = f"{SEL['related']}->{SEL['out']} when {SEL['when']}"
    assert {n.split(" (")[0] for n in failed(res)} == {f"{tag} {r}", f"{tag} {f}"}


def test_select_sense_swapped_fails(char_typ, real):
    for sa in [a for a in spec.cell(CELL)["arcs"] if "partner" in a]:
        bad = copy.deepcopy(char_typ)
        a = sel_arc(bad, sa["related"], sa["out"], sa["when"])
        a["timing_sense"] = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[a["timing_sense"]]
        res = xcheck.compare(bad, real["independent"])
        assert failed(res) == {f"{sa['related']}->{sa['out']} when {sa['when']} timing_sense"}


def test_select_when_of_the_other_state_fails(char_typ, real):
    """An arc filed under the other data state: its figures meet the other bench (the edge
    reverses), so its sense and delays fail."""
    bad = copy.deepcopy(char_typ)
    a = sel_arc(bad, "S", "O", "A&!B")
    b = sel_arc(bad, "S", "O", "!A&B")
    a["when"], b["when"] = b["when"], a["when"]
    res = xcheck.compare(bad, real["independent"])
    assert {"S->O when !A&B timing_sense", "S->O when A&!B timing_sense"} <= failed(res)


# ------------------------------------------------------------------------------ pin capacitance

def test_pin_cap_of_the_old_convention_fails(char_typ, real, netlist, tmp_path):
    """The data-pin capacitance measured the way it was before (path off, outputs loaded) in
    place of the stated convention (path ON, outputs unloaded) fails."""
    off = xcheck.pin_cap_bench(netlist, CELL, "typ", "A", tmp_path, path="off")["cap_ff"]
    on = real["independent"]["pin_cap_ff"]["A"]
    assert xcheck.rel_diff(off, on) > 2 * rel(), (off, on)
    bad = copy.deepcopy(char_typ)
    bad["pin_cap_ff"]["A"] = off
    assert failed(xcheck.compare(bad, real["independent"])) == {"pin_cap_ff A"}
    bad["pin_cap_ff"]["A"] = 2 * char_typ["pin_cap_ff"]["A"]
    assert failed(xcheck.compare(bad, real["independent"])) == {"pin_cap_ff A"}


# ------------------------------------------------------------------------------ max_transition, max_capacitance

@pytest.fixture(scope="module")
def limits_real(char_typ, char_slow, netlist, tmp_path_factory) -> dict:
    d = tmp_path_factory.mktemp("limits")
    return {c: xcheck.limits_check(ch, netlist, d / "real") for c, ch in (("typ", char_typ), ("slow", char_slow))}


def test_limits_pass_in_both_corners(limits_real):
    for c, r in limits_real.items():
        assert r["verdict"] == "pass", (c, r["failed"])
        names = {it["name"] for it in r["items"]}
        assert {f"{p} max_transition" for p in PLAN["inputs"] + PLAN["outputs"]} <= names
    # slow: max_capacitance below the last load index, where the worst transition meets the limit
    assert limits_real["slow"]["limits"]["O"]["max_capacitance_ff"] < spec.load()["bench"]["loads_ff"][-1]


def _edited_lib(res: dict, tmp_path: Path, pin: str, attr: str, value: float) -> Path:
    """The Liberty of a limits_check result with one attribute of one pin set to value (in the
    library's units)."""
    import re
    text = Path(res["liberty"]).read_text()
    i = text.index(f"pin ({pin})")
    j = text.index(f"{attr} :", i)
    k = text.index(";", j)
    out = tmp_path / f"{pin}_{attr}.lib"
    out.write_text(text[:j] + f"{attr} : {value:.6g}" + text[k:])
    assert re.search(rf"{attr} : {value:.6g};", out.read_text())
    return out


def _crossings(char: dict, out: str, mt: float) -> list[float]:
    """Per (arc, edge) on out: the load where the first-row transition reaches mt (the last
    load where it never does); computed here, not by views."""
    loads = char["loads_ff"]
    res = []
    for a in char["arcs"]:
        if a["pin"] != out:
            continue
        for k in ("rise_transition", "fall_transition"):
            row = a[k][0]
            c = loads[-1]
            for j in range(len(loads) - 1):
                if row[j + 1] > mt:
                    c = loads[j] + (mt - row[j]) / (row[j + 1] - row[j]) * (loads[j + 1] - loads[j])
                    break
            res.append(c)
    return res


@pytest.mark.parametrize("plant", ["double", "half", "max_for_min"])
def test_max_capacitance_planted_fails(char_typ, char_slow, netlist, limits_real, tmp_path, plant):
    mt = spec.limits()["max_transition_ps"]
    corner, ch = ("slow", char_slow) if plant != "half" else ("typ", char_typ)
    real_cap = limits_real[corner]["limits"]["O"]["max_capacitance_ff"]
    if plant == "double":
        cap = 2 * real_cap
    elif plant == "half":
        cap = real_cap / 2
    else:
        cr = _crossings(ch, "O", mt)
        assert min(cr) == pytest.approx(real_cap, rel=1e-4)
        cap = max(cr)
        assert cap > real_cap * (1 + 2 * rel())
    lib = _edited_lib(limits_real[corner], tmp_path, "O", "max_capacitance", cap * 1e-3)
    res = xcheck.limits_check(ch, netlist, tmp_path / "run", lib_path=lib)
    assert res["verdict"] == "fail"
    assert {n.split(":")[0].split(" (")[0] for n in res["failed"]} == {"O max_capacitance"}, res["failed"]


def test_max_transition_planted_fails(char_typ, netlist, limits_real, tmp_path):
    mt = spec.limits()["max_transition_ps"]
    lib = _edited_lib(limits_real["typ"], tmp_path, "B", "max_transition", 2 * mt * 1e-3)
    res = xcheck.limits_check(char_typ, netlist, tmp_path / "run", lib_path=lib)
    assert res["failed"] == ["B max_transition"]


# ------------------------------------------------------------------------------ a table with other pin names

# The PLB's table and extracted netlist with every signal pin renamed: the benches must take
# their pins, outputs, pairs and protocol from the table they are given, not from the PLB.
RENAME = {"A": "D0", "Abar": "D0_n", "B": "D1", "Bbar": "D1_n", "S": "SEL", "Sbar": "SEL_n",
          "O": "Y", "Obar": "Y_n"}
RENAMED = "nocell_mux"


def _rename_expr(e: str) -> str:
    return re.sub(r"\b[A-Za-z_][A-Za-z0-9_]*\b", lambda m: RENAME.get(m.group(0), m.group(0)), e)


def _rename_pins(x):
    if isinstance(x, str):
        return RENAME.get(x, x)
    if isinstance(x, list):
        return [_rename_pins(y) for y in x]
    if isinstance(x, dict):
        return {_rename_pins(k): _rename_pins(v) for k, v in x.items()}
    return x


def renamed_table(ct: dict) -> dict:
    """A copy of a cell table with its pins renamed (ports, directions, pairs, protocol, arcs
    with their when, functions, pin_cap_hold, chain) and the name RENAMED."""
    out = {}
    for k, v in copy.deepcopy(ct).items():
        if k == "functions":
            out[k] = {RENAME[o]: _rename_expr(f) for o, f in v.items()}
        elif k == "arcs":
            out[k] = [{kk: (_rename_expr(vv) if kk == "when" else _rename_pins(vv)) for kk, vv in a.items()}
                      for a in v]
        elif k in ("ports", "directions", "pairs", "balance_gated", "predischarge", "eval_codes",
                   "pin_cap_hold", "chain", "resim"):
            out[k] = _rename_pins(v)
        else:
            out[k] = v
    out["name"] = RENAMED
    return out


def renamed_netlist(netlist: Path, out: Path) -> Path:
    """The extracted netlist with the subcircuit renamed RENAMED and every pin token renamed."""
    lines = []
    for ln in netlist.read_text().splitlines():
        toks = ln.split()
        if ln.startswith("*") or not toks:
            lines.append(ln)
            continue
        if toks[0].upper() in (".SUBCKT", ".ENDS") and len(toks) > 1 and toks[1] == CELL:
            toks[1] = RENAMED
        lines.append(" ".join([toks[0]] + [RENAME.get(t, t) for t in toks[1:]]))
    out.write_text("\n".join(lines) + "\n")
    return out


@pytest.fixture(scope="module")
def renamed(netlist, tmp_path_factory) -> tuple[Path, dict]:
    d = tmp_path_factory.mktemp("renamed")
    net = renamed_netlist(netlist, d / f"{RENAMED}.spice")
    assert sim.subckt_ports(net, RENAMED) == [RENAME.get(p, p) for p in sim.subckt_ports(netlist, CELL)]
    assert not set(RENAME) & set(re.findall(r"[A-Za-z_]\w*", "\n".join(
        ln for ln in net.read_text().splitlines() if not ln.startswith("*"))))
    return net, renamed_table(spec.cell(CELL))


def test_plan_of_a_renamed_table(renamed):
    _net, ct = renamed
    pl = xcheck.plan(ct)
    assert pl["inputs"] == [RENAME[p] for p in PLAN["inputs"]]
    assert pl["outputs"] == [RENAME[p] for p in PLAN["outputs"]]
    assert pl["selects"] == [RENAME[p] for p in PLAN["selects"]]
    assert pl["data_arcs"] == [{**d, "pin": RENAME[d["pin"]], "out": RENAME[d["out"]], "when": _rename_expr(d["when"]),
                                "levels": _rename_pins(d["levels"])} for d in PLAN["data_arcs"]]
    assert [(st["pin"], st["levels"], st["arcs"]) for st in pl["stimuli"]] == [
        (RENAME[st["pin"]], _rename_pins(st["levels"]), st["arcs"]) for st in PLAN["stimuli"]]
    for k in ("states", "eval_states", "leak_states", "codes", "data_pins", "supplies"):
        assert pl[k] == _rename_pins(PLAN[k]), k
    assert pl["pin_cap"] == _rename_pins(PLAN["pin_cap"])
    assert sim.leakage_states(ct) == _rename_pins(sim.leakage_states(spec.cell(CELL)))
    want = xcheck.resim_arc(spec.cell(CELL))
    assert xcheck.resim_arc(ct) == {**want, "pin": RENAME[want["pin"]], "out": RENAME[want["out"]],
                                    "when": _rename_expr(want["when"])}


@pytest.mark.parametrize("bad", [None, "other_out"])
def test_resim_arc_from_the_table(bad):
    ct = copy.deepcopy(spec.cell(CELL))
    if bad is None:
        del ct["resim"]
        match = "no resim arc"
    else:
        other = next(o for o in PLAN["outputs"] if o != ct["resim"]["out"])
        ct["resim"]["out"] = other
        match = "drives"
    with pytest.raises(SignoffError, match=match):
        xcheck.resim_arc(ct)


def test_leakage_and_select_bench_of_a_renamed_table(renamed, real, char_typ, tmp_path):
    """The characterisation's leakage, the independent leakage bench and the select bench run
    on the renamed netlist with the renamed table and give the PLB's own figures (the same
    circuit; ngspice orders the nodes by name, so the agreement is to 1e-4, not bit for bit)."""
    net, ct = renamed
    tight = 1e-4
    leak = sim.leakage(net, RENAMED, "typ", tmp_path / "char_leak", ct)
    assert leak == pytest.approx(char_typ["leakage_nw"], rel=tight)
    lb = xcheck.leakage_bench(net, RENAMED, "typ", tmp_path / "leak", ct)
    ind = real["independent"]
    assert lb["states"] == _rename_pins(xcheck.plan(spec.cell(CELL))["leak_states"])
    assert xcheck.plan(spec.cell(CELL))["leak_states"] == xcheck.plan(spec.cell(CELL))["eval_states"]   # a pass cell
    assert lb["states_nw"] == pytest.approx(ind["leakage_states_nw"], rel=tight)
    slew, load = xcheck._grid_point(char_typ)
    sb = xcheck.select_bench(net, RENAMED, "typ", 0, slew, load, tmp_path / "select", ct)
    ref = ind["select"][0]
    assert sb["state"] == _rename_pins(ref["state"])
    assert sorted(sb["arcs"]) == sorted(f"{RENAME[s]}->{RENAME[o]}" for s, o in
                                        (k.split("->") for k in ref["arcs"]))
    for key, d in ref["arcs"].items():
        s, o = key.split("->")
        got = sb["arcs"][f"{RENAME[s]}->{RENAME[o]}"]
        assert got["timing_sense"] == d["timing_sense"], key
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert got[k] == pytest.approx(d[k], rel=tight), (key, k)
    assert sb["half_total_fj"] == pytest.approx(ref["half_total_fj"], rel=tight)


def test_renamed_table_on_the_plb_netlist_fails(renamed, netlist, tmp_path):
    """The renamed table's pins are not the ports of the PLB's netlist: the bench cannot run."""
    _net, ct = renamed
    with pytest.raises(SignoffError):
        xcheck.leakage_bench(netlist, CELL, "typ", tmp_path, ct)


def _arc_index(ct: dict, related: str, partner: bool) -> int:
    return next(k for k, a in enumerate(ct["arcs"]) if a["related"] == related and ("partner" in a) == partner)


@pytest.mark.parametrize("fault", ["data_hold_other_code", "select_state_equal_data",
                                   "pin_cap_path_off", "no_functions", "negative_data_arc"])
def test_plan_refuses_levels_the_function_does_not_support(fault):
    """Each level the benches take from the table is checked against its functions first."""
    ct = copy.deepcopy(spec.cell(CELL))
    codes = ct["eval_codes"]
    k = _arc_index(ct, PLAN["inputs"][0], partner=False)
    if fault == "data_hold_other_code":
        a = ct["arcs"][k]
        other = next(c for c in codes if any(a["hold"].get(p) != v for p, v in c.items()))
        a["hold"] = {**a["hold"], **other}
        match = "does not follow"
    elif fault == "select_state_equal_data":
        a = ct["arcs"][_arc_index(ct, PLAN["selects"][0], partner=True)]
        a["hold"] = {q: 0 for q in a["hold"]}
        for t, c in ct["pairs"]:            # every data pair at the same value: no output switches
            if t in a["hold"] and c in a["hold"]:
                a["hold"][t], a["hold"][c] = 1, 0
        match = "does not switch"
    elif fault == "pin_cap_path_off":
        pin = PLAN["inputs"][0]
        on = ct["pin_cap_hold"][pin]
        ct["pin_cap_hold"][pin] = next(c for c in codes if any(on.get(p) != v for p, v in c.items()))
        match = "opens no path"
    elif fault == "no_functions":
        del ct["functions"]
        match = "functions"
    else:
        ct["arcs"][k]["sense"] = "negative_unate"
        match = "function of .* is positive_unate"
    with pytest.raises(SignoffError, match=match):
        xcheck.plan(ct)
