"""omtile_edge: the edge (end-cap and tap) cell that ends a row of tiles.

No devices and no signal pins. It
  * continues the Metal1 rails (VSS at y = 0, VDD at y = pitch_y, template rail_width),
  * carries one ntap1 (N+ Activ in NWell, one contact to the VDD rail) and one ptap1 (P+ Activ in
    pSD, one contact to the VSS rail), on the abutting cell's tap strips (template tap_height),
    so that the strips run on into the cell beside it,
  * closes the NWell and the pSD of the row: the abutting cell's NWell (nwell_x_overhang) and pSD
    (pSD.c1) overhangs land inside the edge cell, and the edge's own NWell and pSD end inside its
    boundary on its outer side (its left side as drawn; at the right end of a row it is placed
    mirrored in x).
Metal2 and above are left free: the dual-rail global pairs of the array may run over it or end on
it (no OBS on any layer above Metal1).

Width: the ntap contact must sit NW.e + Cnt.c inside the NWell, whose outer edge is the cell's
outer edge, and on the tap-contact grid of the abutting cell (track_grid / 2 + k track_grid from
the tile edge, so that the contacts of both strips keep the grid pitch, Cnt.b and more); the
first grid position that allows it plus half a grid step to the inner edge gives the width, a
multiple of track_grid. An NWell that ends at the outer edge is what costs the width: with the
NWell overhanging the outer edge (as the PLB's does) one track_grid would do, but the row would
then not be closed.
"""
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as kdb

from .. import spec, tech
from .common import Painter, merge_all, new_layout

R = tech.rule


def geometry() -> dict:
    """The derived coordinates of the edge cell (um, origin at its lower left, outer edge at x=0)."""
    from . import plb

    t = spec.load()["template"]
    tg = t["track_grid"]
    H = t["pitch_y"]
    cnt, enc = R("Cnt.a"), R("Cnt.c")
    g: dict = {"H": H, "rail": t["rail_width"], "tap_h": t["tap_height"]}
    # the tap contact: the first position of the contact grid that the NWell (outer edge at 0)
    # encloses by NW.e around the Activ that encloses the contact by Cnt.c
    need = R("NW.e") + enc + cnt / 2
    k = math.ceil(round((need - tg / 2) / tg, 9))
    xc = round(tg / 2 + k * tg, 6)
    W = round(xc + tg / 2, 6)
    g["W"], g["xc"] = W, xc
    assert round(W / tg, 9) == round(W / tg), "width not a multiple of track_grid"
    # tap Activ strips: from NW.e inside the outer edge to the inner edge (they run on into the
    # abutting cell's strips)
    g["act_x"] = (R("NW.e"), W)
    assert g["act_x"][1] - g["act_x"][0] >= R("Act.a")
    # the PLB's contact rows and its NWell bottom (the edge continues the PLB's well line)
    pg = plb.geometry()
    g["tap_cy"] = pg["tap_cy"]
    g["nwell_y0"] = pg["nwell_y0"]
    assert g["nwell_y0"] >= g["tap_h"] + R("NW.f") - 1e-9, "NWell closer than NW.f to the ptap"
    assert H - g["tap_h"] - g["nwell_y0"] >= R("NW.e") - 1e-9, "NWell encloses the ntap by less than NW.e"
    g["ov"] = t["nwell_x_overhang"]
    assert g["ov"] >= R("NW.e") - 1e-9, "the inner NWell overhang encloses the ntap by less than NW.e"
    g["psd_enc"] = R("pSD.c1")
    return g


def build(out: Path | None = None) -> kdb.Layout:
    p = spec.generated_by(__name__)
    g = geometry()
    ly = new_layout()
    top = ly.create_cell(p["name"])
    d = Painter(ly, top)
    W, H, rail, tap_h = g["W"], g["H"], g["rail"], g["tap_h"]
    cnt = R("Cnt.a")
    a0, a1 = g["act_x"]
    # rails (the whole rail is the pin shape)
    for name, y in (("VSS", 0.0), ("VDD", H)):
        d.box("Metal1", 0, y - rail / 2, W, y + rail / 2)
        d.box("Metal1.pin", 0, y - rail / 2, W, y + rail / 2)
        d.label("Metal1.text", name, W / 2, y)
    # ptap1: P+ Activ in pSD, its contact under the VSS rail
    d.box("Activ", a0, 0, a1, tap_h)
    d.square("Cont", g["xc"], g["tap_cy"], cnt)
    # pSD from the outer edge (so that edge cells abutted to each other keep one pSD strip)
    # past the inner edge by pSD.c1, as the abutting cell's
    e = g["psd_enc"]
    d.box("pSD", 0, -e, a1 + e, tap_h + e)
    # ntap1: N+ Activ in NWell, its contact under the VDD rail; the NWell ends at the outer edge
    # (x = 0) and overhangs the inner edge like the abutting cell's
    d.box("Activ", a0, H - tap_h, a1, H)
    d.square("Cont", g["xc"], H - g["tap_cy"], cnt)
    d.box("NWell", 0, g["nwell_y0"], W + g["ov"], H + R("NW.e"))
    d.box("prBoundary.boundary", 0, 0, W, H)
    merge_all(ly, top)
    if out:
        out.parent.mkdir(parents=True, exist_ok=True)
        ly.write(str(out))
    return ly


if __name__ == "__main__":
    import sys

    build(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/omtile_edge.gds"))
