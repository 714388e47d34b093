"""The input drivers' layouts (issue 6): row frame shared with the PLB, mirrored halves, width on
the track grid, abutment with the PLB in plain and mirrored rows (kit DRC), and the array
builder's tile width."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from conftest import ROOT  # noqa: F401  (puts src on the path)
from omtile import spec, tech
from omtile.arrays import abut
from omtile.cells import drvd, drvs, plb

DRIVERS = [drvs, drvd]


def region(ly: kdb.Layout, name: str) -> kdb.Region:
    li = ly.find_layer(*tech.layer(name))
    top = ly.top_cell()
    return kdb.Region(top.shapes(li)) if li is not None else kdb.Region()


def pin_shape(ly: kdb.Layout, layer: str, net: str) -> kdb.Region:
    """The pin-purpose shapes of `layer` that carry the label `net`."""
    pins = region(ly, layer + ".pin")
    li = ly.find_layer(*tech.layer(layer + ".text"))
    pts = [kdb.Point(s.text.x, s.text.y) for s in ly.top_cell().shapes(li).each(kdb.Shapes.STexts)
           if s.text.string == net]
    assert pts, f"no {layer} label {net}"
    return kdb.Region([p for p in pins.each() if any(p.inside(q) for q in pts)])


@pytest.mark.parametrize("mod", DRIVERS, ids=lambda m: m.__name__.split(".")[-1])
def test_width_on_the_grid_and_outputs_mirrored(mod):
    ly = mod.build(None)
    t = spec.load()["template"]
    w = abut.cell_width(ly, ly.top_cell()) * ly.dbu
    assert abs(w / t["track_grid"] - round(w / t["track_grid"])) < 1e-9
    assert w == pytest.approx(mod.geometry()["W"])
    wd = abut.cell_width(ly, ly.top_cell())
    y = pin_shape(ly, "Metal2", "Y")
    yb = pin_shape(ly, "Metal2", "Ybar")
    assert not y.is_empty() and not yb.is_empty()
    mirrored = y.transformed(kdb.Trans(kdb.Trans.M90, wd, 0))
    assert (mirrored ^ yb).is_empty(), "Ybar's pin is not the mirror image of Y's"
    # the output pins sit on the kit's Metal2 tracks
    m2p = int(round(t["m2_pitch"] / ly.dbu))
    for r in (y, yb):
        b = r.bbox()
        assert any(b.left <= k * m2p <= b.right for k in range(1, wd // m2p)), "output pin off the Metal2 tracks"


@pytest.mark.parametrize("mod", DRIVERS, ids=lambda m: m.__name__.split(".")[-1])
def test_rails_taps_and_wells_are_the_plbs(mod):
    """The PLB's rails and tap strips run across the whole cell, and the NWell spans the PLB's
    y-range with the PLB's side overhang (so that the wells merge without notches in a row)."""
    t = spec.load()["template"]
    d, p = mod.build(None), plb.build(None)
    u = round(1 / d.dbu)
    H, rail, tap = (int(round(t[k] * u)) for k in ("pitch_y", "rail_width", "tap_height"))

    def covered(ly, layer, y0, y1):
        w = abut.cell_width(ly, ly.top_cell())
        band = kdb.Region(kdb.Box(0, y0, w, y1))
        return (band - region(ly, layer)).is_empty()

    for ly in (d, p):
        assert covered(ly, "Metal1", -rail // 2, rail // 2) and covered(ly, "Metal1", H - rail // 2, H + rail // 2)
        assert covered(ly, "Activ", 0, tap) and covered(ly, "Activ", H - tap, H)
        assert not covered(ly, "Activ", 0, tap + 1)     # the strip ends at tap_height ...

    def nwell(ly):
        b = region(ly, "NWell").bbox()
        return b.bottom, b.top, b.left, b.right - abut.cell_width(ly, ly.top_cell())

    assert nwell(d) == nwell(p)
    assert nwell(d)[2] == -int(round(t["nwell_x_overhang"] * u))


def test_cell_width_from_the_boundary():
    """The array builder steps by the tile's own prBoundary: the PLB's and a driver's, in both
    orders; no boundary, or one off the origin, raises."""
    a, b = plb.build(None), drvs.build(None)
    wa, wb = (abut.cell_width(ly, ly.top_cell()) for ly in (a, b))
    assert wa == round(spec.load()["template"]["pitch_x"] / a.dbu)
    assert wb == round(drvs.geometry()["W"] / b.dbu) and wb != wa
    for ly in (b, a):
        assert abut.cell_width(ly, ly.top_cell()) in (wa, wb)
    ly = kdb.Layout()
    c = ly.create_cell("x")
    with pytest.raises(ValueError, match="no prBoundary"):
        abut.cell_width(ly, c)
    c.shapes(ly.layer(*tech.layer("prBoundary.boundary"))).insert(kdb.Box(10, 0, 100, 100))
    with pytest.raises(ValueError, match="origin"):
        abut.cell_width(ly, c)


def test_rows_with_the_plb_pass_the_kit_drc(tmp_path):
    """drvs | plb | drvd | drvs rows, plain and mirrored (shared rails and NWell), in the kit DRC."""
    from omtile.signoff import drc

    ly = kdb.Layout()
    ly.dbu = 0.001
    cells = {}
    for m in (drvs, drvd, plb):
        src = m.build(None)
        c = ly.create_cell(src.top_cell().name)
        c.copy_tree(src.top_cell())
        cells[m] = c
    top = ly.create_cell("rows")
    H = int(round(spec.load()["template"]["pitch_y"] / ly.dbu))
    rows = [[drvs, plb, drvd, drvs], [drvd, drvs, plb, drvd]]
    for r, mods in enumerate(rows):
        x = 0
        for m in mods:
            c = cells[m]
            tr = kdb.Trans(kdb.Trans.R0, x, r * H) if r % 2 == 0 else kdb.Trans(kdb.Trans.M0, x, (r + 1) * H)
            top.insert(kdb.CellInstArray(c.cell_index(), tr))
            x += abut.cell_width(ly, c)
    gds = tmp_path / "rows.gds"
    ly.write(str(gds))
    r = drc.check(gds, tmp_path / "drc", "rows")
    assert r["verdict"] == "pass", r["by_rule"]
