"""Abutment arrays of one tile: rows at pitch_y (odd rows mirrored in y), columns at the tile's
own width (its prBoundary: pitch_x for the PLB, a multiple of the track grid for a wider cell).

Used for the DRC of an abutted tile field and for the positional LVS: every instance pin gets a
top-level label "<pin>_<row>_<col>" and the reference netlist instantiates the cell by position,
so a port order in the cell's .SUBCKT line that differs from its layout is caught.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import spec, tech
from ..cells.common import DBU


def _pin_shapes(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, tuple[str, kdb.Point]]:
    """pin name -> (metal, point of its label) inside the tile, for labels that lie on a pin
    shape of their metal (a pin shape may be any polygon: the whole metal of its net)."""
    out: dict[str, tuple[str, kdb.Point]] = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        try:
            lp = layout.find_layer(*tech.layer(metal + ".pin"))
            lt = layout.find_layer(*tech.layer(metal + ".text"))
        except KeyError:
            continue
        if lp is None or lt is None:
            continue
        shapes = kdb.Region(cell.shapes(lp))
        for t in cell.shapes(lt).each(kdb.Shapes.STexts):
            p = kdb.Point(t.text.x, t.text.y)
            if any(poly.inside(p) for poly in shapes.each()):
                out[t.text.string] = (metal, p)
    return out


def supply_net(name: str, row: int, rows: int) -> str:
    """Supply nets of an array: rails are shared between mirrored rows. The ptap1 strips join
    every VSS rail through the substrate, so VSS is one net; each shared NWell is its own VDD
    net (VDD_<k>, k the rail edge counted from the bottom at y = k * pitch_y) until an array
    straps them."""
    if name == "VSS":
        return "VSS"
    k = row + 1 if row % 2 == 0 else row
    return f"{name}_{k}"


def cell_width(layout: kdb.Layout, cell: kdb.Cell) -> int:
    """The width (database units) of a tile: its prBoundary box, which starts at x = 0."""
    li = layout.find_layer(*tech.layer("prBoundary.boundary"))
    reg = kdb.Region(cell.shapes(li)) if li is not None else kdb.Region()
    if reg.is_empty():
        raise ValueError(f"{cell.name}: no prBoundary shape")
    b = reg.bbox()
    if b.left != 0 or b.bottom != 0:
        raise ValueError(f"{cell.name}: prBoundary does not start at the origin")
    return b.width()


def build(tile_gds: Path, cell_name: str, rows: int, cols: int, out: Path,
          top_name: str | None = None, labels: bool = True) -> Path:
    t = spec.load()["template"]
    src = kdb.Layout()
    src.read(str(tile_gds))
    ly = kdb.Layout()
    ly.dbu = DBU
    tile = ly.create_cell(cell_name)
    tile.copy_tree(src.cell(cell_name))
    top = ly.create_cell(top_name or f"{cell_name}_array_{rows}x{cols}")
    px, py = cell_width(ly, tile), int(round(t["pitch_y"] / DBU))
    pins = _pin_shapes(ly, tile)
    for r in range(rows):
        for c in range(cols):
            if r % 2 == 0:
                tr = kdb.Trans(kdb.Trans.R0, c * px, r * py)
            else:
                tr = kdb.Trans(kdb.Trans.M0, c * px, (r + 1) * py)
            top.insert(kdb.CellInstArray(tile.cell_index(), tr))
            if not labels:
                continue
            for name, (metal, pt) in pins.items():
                if name in ("VDD", "VSS"):
                    continue
                lt = ly.layer(*tech.layer(metal + ".text"))
                cx = tr * pt
                top.shapes(lt).insert(kdb.Text(f"{name}_{r}_{c}", kdb.Trans(cx.x, cx.y)))
    if labels:
        for name in ("VDD", "VSS"):
            metal, pt = pins[name]
            lt = ly.layer(*tech.layer(metal + ".text"))
            for r in range(rows):
                tr = kdb.Trans(kdb.Trans.R0, 0, r * py) if r % 2 == 0 else kdb.Trans(kdb.Trans.M0, 0, (r + 1) * py)
                cx = tr * pt
                top.shapes(lt).insert(kdb.Text(supply_net(name, r, rows), kdb.Trans(cx.x, cx.y)))
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def reference_netlist(cell_cdl: Path, cell_name: str, ports: list[str], rows: int, cols: int,
                      out: Path, top_name: str | None = None) -> Path:
    """A reference that instantiates the cell by position, ports in the spec's order."""
    top = top_name or f"{cell_name}_array_{rows}x{cols}"
    inst_lines, top_ports = [], []
    for r in range(rows):
        for c in range(cols):
            nets = []
            for p in ports:
                if p in ("VDD", "VSS"):
                    nets.append(supply_net(p, r, rows))
                else:
                    nets.append(f"{p}_{r}_{c}")
                    top_ports.append(f"{p}_{r}_{c}")
            inst_lines.append(f"X{r}_{c} " + " ".join(nets) + f" {cell_name}")
    supplies = sorted({supply_net(p, r, rows) for p in ("VDD", "VSS") for r in range(rows)})
    text = [f"* positional reference for {top}: {rows} x {cols} {cell_name}, odd rows mirrored",
            cell_cdl.read_text(),
            f".SUBCKT {top} " + " ".join(top_ports + supplies)]
    text += inst_lines + [".ENDS", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return out
