"""LEF antenna areas (ANTENNAGATEAREA, ANTENNADIFFAREA) against an independent computation.

The LEF writer traces the layout with klayout.db (GatPoly & Activ and Activ - GatPoly on each
pin's net); xcheck.antenna_check reads the LEF back (views.parse_lef) and compares it with the
devices the kit's LVS deck extracted from the same layout (W*L of the devices whose gate is on
the net, the merged source/drain terminal shapes on it, from its .lvsdb). A doubled area, two pins' areas swapped,
an area dropped or put on a pin that has none must fail, naming the pin.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from omtile import spec
from omtile.cells import plb
from omtile.signoff import lvs, views, xcheck
from omtile.signoff.kit import SignoffError

CELL = "omtile_plb"
CDL = spec.ROOT / "cells" / CELL / f"{CELL}.cdl"


@pytest.fixture(scope="module")
def run(tmp_path_factory) -> dict:
    d = tmp_path_factory.mktemp("antenna")
    gds = d / f"{CELL}.gds"
    plb.build(gds)
    r = lvs.check(gds, CDL, d / "lvs", CELL)
    assert r["verdict"] == "pass", r
    lef = views.write_lef(gds, CDL, d / f"{CELL}.lef")
    return {"gds": gds, "lef": lef, "lvsdb": d / "lvs" / f"{CELL}.lvsdb"}


def edited(lef: Path, tmp_path: Path, pin: str, word: str, value: float | None, name: str) -> Path:
    """The LEF with pin's `word` statement set to value (None: removed; added where absent)."""
    text = lef.read_text()
    i = text.index(f"  PIN {pin}\n")
    j = text.index(f"  END {pin}\n", i)
    block = text[i:j]
    line = re.search(rf"    {word} [0-9.]+ ;\n", block)
    new = "" if value is None else f"    {word} {value:.6f} ;\n"
    if line:
        block = block[:line.start()] + new + block[line.end():]
    else:
        k = block.index("    PORT\n")
        block = block[:k] + new + block[k:]
    out = tmp_path / f"{name}.lef"
    out.write_text(text[:i] + block + text[j:])
    return out


def failed(res: dict) -> set[str]:
    return set(res["failed"])


def test_antenna_agrees_with_the_lvs_devices(run):
    res = xcheck.antenna_check(run["lef"], run["lvsdb"], CELL)
    assert res["verdict"] == "pass", res["failed"]
    signal = spec.signal_ports(spec.cell(CELL))
    assert {it["name"] for it in res["items"]} == {f"{p} {w}" for p in signal
                                                   for w in ("ANTENNAGATEAREA", "ANTENNADIFFAREA")}
    dev = xcheck.device_antenna(run["lvsdb"], CELL)
    assert dev["S"]["gate"] > 0 and dev["A"]["diff"] > 0 and dev["O"]["diff"] > 0
    # the data pin and the output touch different amounts of diffusion, so a swap shows
    assert xcheck.rel_diff(dev["A"]["diff"], dev["O"]["diff"]) > 2 * spec.limits()["antenna_rel"]


def test_antenna_doubled_fails(run, tmp_path):
    m = views.parse_lef(run["lef"])["macros"][CELL]["pins"]
    bad = edited(run["lef"], tmp_path, "O", "ANTENNADIFFAREA", 2 * m["O"]["antenna_diff"], "double_diff")
    assert failed(xcheck.antenna_check(bad, run["lvsdb"], CELL)) == {"O ANTENNADIFFAREA"}
    bad = edited(run["lef"], tmp_path, "Sbar", "ANTENNAGATEAREA", 2 * m["Sbar"]["antenna_gate"], "double_gate")
    assert failed(xcheck.antenna_check(bad, run["lvsdb"], CELL)) == {"Sbar ANTENNAGATEAREA"}
    half = edited(run["lef"], tmp_path, "A", "ANTENNADIFFAREA", 0.5 * m["A"]["antenna_diff"], "half_diff")
    assert failed(xcheck.antenna_check(half, run["lvsdb"], CELL)) == {"A ANTENNADIFFAREA"}


def test_antenna_swapped_between_pins_fails(run, tmp_path):
    m = views.parse_lef(run["lef"])["macros"][CELL]["pins"]
    a, o = m["A"]["antenna_diff"], m["O"]["antenna_diff"]
    bad = edited(run["lef"], tmp_path, "A", "ANTENNADIFFAREA", o, "swap1")
    bad = edited(bad, tmp_path, "O", "ANTENNADIFFAREA", a, "swap2")
    assert failed(xcheck.antenna_check(bad, run["lvsdb"], CELL)) == {"A ANTENNADIFFAREA", "O ANTENNADIFFAREA"}


def test_antenna_missing_or_misplaced_fails(run, tmp_path):
    m = views.parse_lef(run["lef"])["macros"][CELL]["pins"]
    bad = edited(run["lef"], tmp_path, "S", "ANTENNAGATEAREA", None, "nogate")
    assert failed(xcheck.antenna_check(bad, run["lvsdb"], CELL)) == {"S ANTENNAGATEAREA"}
    bad = edited(run["lef"], tmp_path, "B", "ANTENNAGATEAREA", m["S"]["antenna_gate"], "gate_on_data")
    assert failed(xcheck.antenna_check(bad, run["lvsdb"], CELL)) == {"B ANTENNAGATEAREA"}


def test_antenna_tolerance_each_side(run, tmp_path):
    r = spec.limits()["antenna_rel"]
    m = views.parse_lef(run["lef"])["macros"][CELL]["pins"]
    d = m["Obar"]["antenna_diff"]
    for f, ok in ((1 + 0.9 * r, True), (1 - 0.9 * r, True), (1 + 1.1 * r, False), (1 - 1.1 * r, False)):
        bad = edited(run["lef"], tmp_path, "Obar", "ANTENNADIFFAREA", d * f, f"tol{f}")
        assert (xcheck.antenna_check(bad, run["lvsdb"], CELL)["verdict"] == "pass") == ok, f


def test_antenna_without_lvsdb_fails(run, tmp_path):
    with pytest.raises(SignoffError, match="missing"):
        xcheck.antenna_check(run["lef"], tmp_path / "none.lvsdb", CELL)
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nJ(\n")
    with pytest.raises(SignoffError):
        xcheck.antenna_check(run["lef"], garbled, CELL)


@pytest.mark.parametrize("reader", ["antenna", "xref"])
def test_missing_or_garbled_lvsdb_fails_naming_it(run, tmp_path, reader):
    """Both readers of the kit's .lvsdb go through lvs.read_lvsdb: a missing or cut file raises,
    naming it."""
    read = (lambda p: xcheck.device_antenna(p, CELL)) if reader == "antenna" else lvs.cross_reference
    with pytest.raises(SignoffError, match="LVS database missing: .*none.lvsdb"):
        read(tmp_path / "none.lvsdb")
    cut = tmp_path / "cut.lvsdb"
    text = run["lvsdb"].read_text()
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(SignoffError, match="cannot read the LVS database .*cut.lvsdb"):
        read(cut)


def test_two_finger_outputs_of_a_driver_agree_on_both_rails(tmp_path):
    """The select driver's two-finger output inverters share their drain between the fingers: the
    deck's device geometry counts that diffusion once on Y and on Ybar, as the LEF does (its
    AS/AD parameters, split unlike the layout on a combined device, would not)."""
    from omtile.cells import drvs
    cell = "omtile_drvs"
    gds = tmp_path / f"{cell}.gds"
    drvs.build(gds)
    cdl = spec.ROOT / "cells" / cell / f"{cell}.cdl"
    r = lvs.check(gds, cdl, tmp_path / "lvs", cell)
    assert r["verdict"] == "pass", r
    lef = views.write_lef(gds, cdl, tmp_path / f"{cell}.lef")
    res = xcheck.antenna_check(lef, tmp_path / "lvs" / f"{cell}.lvsdb", cell)
    assert res["verdict"] == "pass", res["failed"]
    dev = xcheck.device_antenna(tmp_path / "lvs" / f"{cell}.lvsdb", cell)
    assert dev["Y"]["diff"] == dev["Ybar"]["diff"] > 0
