"""The chain report (omtile.signoff.chain).

* Independent check of the ngspice bench: one cell from an ideal source agrees with the committed
  Liberty's own table, interpolated at the same slew and load, within the spec's resim limits, at
  each corner; the same comparison fails on a Liberty with cell_rise and cell_fall swapped and on
  one with the arc's rise or fall table halved.
* The OpenSTA set-up: one cell from an ideal source arrives exactly at the table value (units,
  slew and load reach OpenSTA as meant); a halved table halves the STA figure.
* The judgement: a difference just past chain_sta_rel on either side and on either edge is a miss,
  just inside is not; one row past among rows inside is the only miss; the unmet rows carry both
  numbers.
* Failure to run: a garbled or short OpenSTA report, a wrong edge at the end, a warning, a netlist
  without the cell raise SignoffError.

The PLB GDS is built and extracted with klayout-pex in tmp_path.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from conftest import ROOT
from omtile import spec
from omtile.cells import plb
from omtile.signoff import chain, pex
from omtile.signoff.kit import SignoffError

# the first cell of the table with a chain path (the PLB today)
CT = next(c for c in spec.cells().values() if c.get("chain"))
CELL = CT["name"]
P = chain.params(CT)
CDIR = ROOT / "cells" / CELL
CORNERS = P["corners"]
PIN, OUT = P["path"]["pin"], P["path"]["out"]
LIMIT = spec.limits()["chain_sta_rel"]


def lib_of(corner: str, d: Path = CDIR) -> Path:
    return d / f"{CELL}_{spec.corners()[corner]['liberty']}.lib"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("pex")
    gds = d / f"{CELL}.gds"
    plb.build(gds)
    res = pex.extract(gds, CELL, d / "run", ports=CT["ports"])
    return Path(res["netlist"])


@pytest.fixture(scope="module")
def one(netlist, tmp_path_factory) -> dict:
    """ngspice: one cell from an ideal source, every corner of the chain table."""
    return chain.spice_delays(netlist, CT, CORNERS, [1], ("ideal",), tmp_path_factory.mktemp("one"))


def edit_table(text: str, pin: str, out: str, kind: str, fn) -> str:
    """Apply fn to every value of the `kind` table of the timing group pin -> out."""
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if re.match(rf"\s*pin\s*\(\s*{re.escape(out)}\s*\)", ln))
    j = next(k for k in range(i, len(lines)) if f'related_pin : "{pin}";' in lines[k])
    t = next(k for k in range(j, len(lines)) if lines[k].strip().startswith(f"{kind} ("))
    k = next(k for k in range(t, len(lines)) if lines[k].strip().startswith("values (")) + 1
    n = 0
    while lines[k].strip().startswith('"'):
        lines[k] = re.sub(r"\d+\.\d+(?:e[-+]?\d+)?", lambda m: f"{fn(float(m.group())):.6g}", lines[k])
        k += 1
        n += 1
    assert n > 1
    return "\n".join(lines) + "\n"


def swapped(text: str) -> str:
    return text.replace("cell_rise", "@@").replace("cell_fall", "cell_rise").replace("@@", "cell_fall")


# ------------------------------------------------------------------------------ ngspice vs Liberty

@pytest.mark.parametrize("corner", CORNERS)
def test_one_cell_agrees_with_the_liberty_table(one, corner):
    r = chain.liberty_check(one[corner][chain.tag("ideal", 1)], lib_of(corner), CT)
    assert r["verdict"] == "pass", r


@pytest.mark.parametrize("corner", CORNERS)
def test_swapped_rise_fall_fails(one, corner, tmp_path):
    f = tmp_path / lib_of(corner).name
    f.write_text(swapped(lib_of(corner).read_text()))
    r = chain.liberty_check(one[corner][chain.tag("ideal", 1)], f, CT)
    assert r["verdict"] == "fail" and not r["rise"]["ok"] and not r["fall"]["ok"], r


@pytest.mark.parametrize("kind,edge", [("cell_rise", "rise"), ("cell_fall", "fall")])
@pytest.mark.parametrize("corner", CORNERS)
def test_halved_delay_fails(one, corner, kind, edge, tmp_path):
    f = tmp_path / lib_of(corner).name
    f.write_text(edit_table(lib_of(corner).read_text(), PIN, OUT, kind, lambda v: v / 2))
    r = chain.liberty_check(one[corner][chain.tag("ideal", 1)], f, CT)
    other = "fall" if edge == "rise" else "rise"
    assert r["verdict"] == "fail" and not r[edge]["ok"] and r[other]["ok"], r


def test_ngspice_without_the_cell_cannot_run(tmp_path):
    bad = tmp_path / "empty.spice"
    bad.write_text("* no subcircuit here\n")
    with pytest.raises(SignoffError, match="not found"):
        chain.spice_delays(bad, CT, CORNERS[:1], [1], ("ideal",), tmp_path / "run")


def test_driver_spice_is_the_kits():
    from omtile import tech
    p = chain.driver_spice()
    assert p.exists() and tech.stdcell_dir() in p.parents
    assert re.search(rf"(?im)^\.subckt\s+{P['driver']['cell']}\s", p.read_text())


# ------------------------------------------------------------------------------ OpenSTA set-up

@pytest.mark.parametrize("corner", CORNERS)
def test_sta_one_cell_is_the_table_value(corner, tmp_path):
    st = chain.sta_delays(CT, CDIR, [corner], [1], ("ideal",), tmp_path)[corner][chain.tag("ideal", 1)]
    tab = chain.liberty_delay_ps(lib_of(corner), PIN, OUT, chain._path_when(CT, PIN, OUT), P["input_slew_ps"], P["load_ff"])
    for e in ("rise", "fall"):
        assert st[e] == pytest.approx(tab[e], abs=0.01), (e, st, tab)


def test_sta_follows_a_halved_table(tmp_path):
    c = CORNERS[0]
    d = tmp_path / "lib"
    d.mkdir()
    f = lib_of(c, d)
    f.write_text(edit_table(lib_of(c).read_text(), PIN, OUT, "cell_rise", lambda v: v / 2))
    base = chain.sta_delays(CT, CDIR, [c], [1], ("ideal",), tmp_path / "a")[c][chain.tag("ideal", 1)]
    half = chain.sta_delays(CT, CDIR, [c], [1], ("ideal",), tmp_path / "b", libs={c: f})[c][chain.tag("ideal", 1)]
    assert half["rise"] == pytest.approx(base["rise"] / 2, rel=1e-3)
    assert half["fall"] == pytest.approx(base["fall"], rel=1e-6)


def test_chain_verilog_has_the_chain():
    for n in P["lengths"]:
        v = chain.chain_verilog(CT, "buf", n, "t")
        assert len(re.findall(rf"^\s*{CELL}\s+u\d+\s*\(", v, re.M)) == n
        assert len(re.findall(rf"^\s*{P['driver']['cell']}\s+drv_", v, re.M)) == 2
        v = chain.chain_verilog(CT, "ideal", n, "t")
        assert P["driver"]["cell"] not in v
        assert f".{PIN}(chain_in)" in v and f".{OUT}(chain_out)" in v


def _sta_text(rise_end: str = "^", fall_end: str = "v", arr: str = "50.0000") -> str:
    def sec(edge, end):
        return (f"omtile-chain {edge}\nStartpoint: chain_in (input port)\nEndpoint: chain_out (output port)\n"
                f"   0.0000    0.0000 {end} chain_in (in)\n"
                f"  {arr}   {arr} {end} chain_out (out)\n"
                f"           {arr}   data arrival time\n")
    return sec("rise", rise_end) + sec("fall", fall_end) + chain.DONE + "\n--- stderr ---\n"


def test_parse_sta_reads_and_refuses():
    drv = P["driver"]["out"]
    assert chain.parse_sta(_sta_text(), "x", drv) == {"rise": 50.0, "fall": 50.0}
    with pytest.raises(SignoffError, match="arrives"):
        chain.parse_sta(_sta_text(rise_end="v"), "x", drv)
    with pytest.raises(SignoffError, match="unreadable"):
        chain.parse_sta(_sta_text().replace("data arrival time", "arrival"), "x", drv)
    with pytest.raises(SignoffError):
        chain.parse_sta(_sta_text().replace(chain.DONE, ""), "x", drv)
    with pytest.raises(SignoffError, match="Warning"):
        chain.parse_sta("Warning 1: x.lib line 4, something.\n" + _sta_text(), "x", drv)
    with pytest.raises(SignoffError, match="no fall"):
        chain.parse_sta(_sta_text().split("omtile-chain fall")[0] + chain.DONE + "\n", "x", drv)


# ------------------------------------------------------------------------------ the judgement

def _d(rise: float, fall: float) -> dict:
    return {"rise": rise, "fall": fall}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", [+1, -1])
def test_limit_each_side_and_edge(edge, side):
    sp = 100.0
    past = sp * (1 + side * LIMIT * 1.01)
    inside = sp * (1 + side * LIMIT * 0.99)
    c = CORNERS[0]
    for sta_v, within in ((past, False), (inside, True)):
        st = _d(sp, sp)
        st[edge] = sta_v
        rows = chain.compare({c: {"ideal1": _d(sp, sp)}}, {c: {"ideal1": st}}, LIMIT, CELL)
        assert rows[0]["within"] is within, (edge, side, sta_v)


def test_one_row_past_is_the_only_miss():
    c = CORNERS[0]
    sp = {c: {chain.tag("ideal", n): _d(100.0, 90.0) for n in P["lengths"]}}
    st = {c: {t: dict(v) for t, v in sp[c].items()}}
    n_bad = P["lengths"][-1]
    st[c][chain.tag("ideal", n_bad)]["fall"] = 90.0 * (1 - 2 * LIMIT)
    rows = chain.compare(sp, st, LIMIT, CELL)
    assert [r["id"] for r in rows if not r["within"]] == [chain.row_id(CELL, "ideal", n_bad, c)]
    toml = chain.unmet_rows_toml(rows, LIMIT, CELL, P["driver"]["cell"])
    assert toml.count("[[row]]") == 1 and chain.row_id(CELL, "ideal", n_bad, c) in toml
    assert "90.0" in toml and f"{90.0 * (1 - 2 * LIMIT):.1f}" in toml


def test_relative_difference_keeps_its_sign_and_reference():
    assert chain.rel(110.0, 100.0) == pytest.approx(0.10)
    assert chain.rel(90.0, 100.0) == pytest.approx(-0.10)
    assert chain.rel(100.0, 110.0) == pytest.approx(-10 / 110)


def test_chain_path_from_the_cell_table():
    """The path and held levels come from the cell's table; a table without a chain has none; a
    path pin that is not an input (or an output that is not an output) cannot run."""
    assert P["path"] == {k: CT["chain"][k] for k in ("pin", "out", "pin_bar", "out_bar")}
    assert P["hold"] == CT["chain"]["hold"] and P["cell"] == CELL
    with pytest.raises(SignoffError, match="no chain"):
        chain.params({k: v for k, v in CT.items() if k != "chain"})
    bad = {**CT, "chain": {**CT["chain"], "pin": CT["chain"]["out"]}}
    with pytest.raises(SignoffError, match="not an input"):
        chain.params(bad)
    bad = {**CT, "chain": {**CT["chain"], "out": CT["chain"]["pin"]}}
    with pytest.raises(SignoffError, match="not an output"):
        chain.params(bad)
