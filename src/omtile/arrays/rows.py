"""Rows of different leaf cells side by side (the mixed tile, the edge cell's LVS context).

Each row is a list of cell names, left to right; cells abut on their prBoundary widths; rows
stack at the template pitch_y, odd rows mirrored in y when the template says rows_mirrored (they
share rails and NWell). A cell whose table gives an ENDCAP LEF class is drawn with its outer side
at x = 0: first in its row it is placed as drawn, anywhere else mirrored in x (its outer side to
the right). Every signal pin of the instance in row r, column c gets a top-level label
"<pin>_<r>_<c>" and the reference netlist instantiates each cell by position in its .SUBCKT
port order (from the cell's own .cdl, never from the layout). Supplies: VSS is one net (the
substrate joins the ptap strips), each shared NWell a VDD_<k> net (arrays.abut.supply_net).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import spec, tech
from ..cells.common import DBU, read_layout
from . import abut


class RowsError(RuntimeError):
    """A placement that cannot be built: unknown cell, missing or unreadable GDS, bad size."""


def boundary(ly: kdb.Layout, cell: kdb.Cell, what: str) -> kdb.Box:
    """The cell's prBoundary (one rectangle at the origin), database units."""
    li = ly.find_layer(*tech.layer("prBoundary.boundary"))
    r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
    r.merge()
    polys = list(r.each())
    if len(polys) != 1 or not polys[0].is_box() or polys[0].bbox().p1 != kdb.Point(0, 0):
        raise RowsError(f"{what}: prBoundary is not one rectangle at the origin ({len(polys)} shapes)")
    return polys[0].bbox()


def is_endcap(name: str) -> bool:
    return str(spec.cell(name).get("lef_class", "")).startswith("ENDCAP")


def strip_tap_contacts(ly: kdb.Layout, cell: kdb.Cell) -> int:
    """Remove the cell's contacts on its tap strips (template tap_height at the bottom and top
    edge); returns how many were removed. Used to build a neighbour whose wells only another
    cell's taps can tie."""
    t = spec.load()["template"]
    b = boundary(ly, cell, cell.name)
    th = int(round(t["tap_height"] / DBU))
    strips = kdb.Region([kdb.Box(b.left, b.bottom, b.right, b.bottom + th),
                         kdb.Box(b.left, b.top - th, b.right, b.top)])
    li = ly.find_layer(*tech.layer("Cont"))
    if li is None:
        return 0
    cont = kdb.Region(cell.shapes(li))
    hit = cont.interacting(strips)
    cell.shapes(li).clear()
    cell.shapes(li).insert(cont - hit)
    return hit.count()


def plain_supply(name: str, row: int, rows: int) -> str:
    """Supply nets named as the ports (one row)."""
    return name


def build(rows: list[list[str]], gds: dict[str, Path], out: Path, top_name: str,
          flat: bool = False, edit=None, supply=abut.supply_net) -> dict:
    """Place the rows; write the layout to out. gds: cell name -> its GDS. edit(ly, cell) may
    change a cell's copy before placement. Returns the placement (instances with their cell,
    row, column, x, orientation) and the size."""
    t = spec.load()["template"]
    if not rows or not all(rows):
        raise RowsError("the placement has an empty row or no rows")
    ly = kdb.Layout()
    ly.dbu = DBU
    cells: dict[str, kdb.Cell] = {}
    for name in sorted({c for r in rows for c in r}):
        if name not in gds:
            raise RowsError(f"no GDS given for cell {name}")
        try:
            src = read_layout(gds[name], f"cell {name}", RowsError)
        except RowsError:
            raise
        sc = src.cell(name)
        if sc is None:
            raise RowsError(f"GDS {Path(gds[name]).name} holds no cell {name}")
        c = ly.create_cell(name)
        c.copy_tree(sc)
        if edit:
            edit(ly, c)
        cells[name] = c
    top = ly.create_cell(top_name)
    py = int(round(t["pitch_y"] / DBU))
    mirror_rows = bool(t["rows_mirrored"])
    placed, widths = [], []
    for r, row in enumerate(rows):
        x = 0
        for c, name in enumerate(row):
            cell = cells[name]
            b = boundary(ly, cell, name)
            if b.height() != py:
                raise RowsError(f"cell {name} is {b.height() * DBU:g} um tall, the row pitch is {t['pitch_y']:g}")
            flip_y = mirror_rows and r % 2 == 1
            flip_x = c > 0 and is_endcap(name)
            rot = {(False, False): kdb.Trans.R0, (True, False): kdb.Trans.M0,
                   (False, True): kdb.Trans.M90, (True, True): kdb.Trans.R180}[(flip_y, flip_x)]
            tr = kdb.Trans(rot, x + (b.width() if flip_x else 0), (r + 1) * py if flip_y else r * py)
            top.insert(kdb.CellInstArray(cell.cell_index(), tr))
            placed.append({"cell": name, "row": r, "col": c, "x_um": round(x * DBU, 6),
                           "orientation": ("MX" if flip_y else "") + ("MY" if flip_x else "") or "R0",
                           "_trans": tr})
            x += b.width()
        widths.append(x)
    # labels: signal pins by position, supplies once per row (on its first cell)
    for inst in placed:
        pins = abut._pin_shapes(ly, cells[inst["cell"]])
        for name, (metal, pt) in pins.items():
            lt = ly.layer(*tech.layer(metal + ".text"))
            p = inst["_trans"] * pt
            if name in ("VDD", "VSS"):
                if inst["col"] != 0:
                    continue
                text = supply(name, inst["row"], len(rows))
            else:
                text = f"{name}_{inst['row']}_{inst['col']}"
            top.shapes(lt).insert(kdb.Text(text, kdb.Trans(p.x, p.y)))
    if flat:
        # the leaves' own labels would name the nets twice in a flat top: only the top's stay
        for cell in cells.values():
            for li in ly.layer_indexes():
                texts = [sh for sh in cell.shapes(li).each(kdb.Shapes.STexts)]
                for sh in texts:
                    cell.shapes(li).erase(sh)
        top.flatten(-1, True)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    for inst in placed:
        del inst["_trans"]
    return {"gds": str(out), "top": top_name, "instances": placed,
            "row_widths_um": [round(w * DBU, 6) for w in widths], "height_um": round(len(rows) * py * DBU, 6)}


def reference_netlist(rows: list[list[str]], cdl: dict[str, Path], out: Path, top_name: str,
                      supply=abut.supply_net) -> Path:
    """A reference that instantiates every cell by position, ports in its .SUBCKT order (read
    from the cell's own .cdl)."""
    from ..signoff.views import read_cdl_ports

    text = [f"* positional reference for {top_name}: rows left to right "
            + " / ".join(" ".join(r) for r in rows) + (", odd rows mirrored" if spec.load()["template"]["rows_mirrored"] else "")]
    ports_of = {}
    for name in sorted({c for r in rows for c in r}):
        if name not in cdl or not Path(cdl[name]).is_file():
            raise RowsError(f"no schematic for cell {name}")
        _cell, ports = read_cdl_ports(Path(cdl[name]), name)
        ports_of[name] = [p for p, _ in ports]
        text.append(Path(cdl[name]).read_text())
    inst_lines, top_ports = [], []
    for r, row in enumerate(rows):
        for c, name in enumerate(row):
            nets = []
            for p in ports_of[name]:
                if p in ("VDD", "VSS"):
                    nets.append(supply(p, r, len(rows)))
                else:
                    nets.append(f"{p}_{r}_{c}")
                    top_ports.append(f"{p}_{r}_{c}")
            inst_lines.append(f"X{r}_{c} " + " ".join(nets) + f" {name}")
    supplies = sorted({supply(p, r, len(rows)) for p in ("VDD", "VSS") for r in range(len(rows))})
    text += [f".SUBCKT {top_name} " + " ".join(top_ports + supplies)] + inst_lines + [".ENDS", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return out
