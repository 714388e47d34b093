"""Shared drawing helpers for the leaf-cell generators (klayout.db, um coordinates)."""
from __future__ import annotations

import klayout.db as kdb

from .. import tech

DBU = 0.001


def new_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.dbu = DBU
    return ly


def read_layout(path, what: str, error: type[Exception] = RuntimeError) -> kdb.Layout:
    """Read a GDS; a missing or unreadable file raises `error` naming `what`."""
    from pathlib import Path

    path = Path(path)
    if not path.is_file():
        raise error(f"{what} GDS not found: {path.name}")
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise error(f"{what} GDS {path.name} cannot be read: {e}") from None
    return ly


class Painter:
    """Draws boxes and labels on kit layers into one cell, snapping to the kit grid."""

    def __init__(self, layout: kdb.Layout, cell: kdb.Cell):
        self.ly = layout
        self.cell = cell
        self.g = tech.grid()

    def _li(self, name: str) -> int:
        l, d = tech.layer(name)
        return self.ly.layer(l, d)

    def _u(self, v: float) -> int:
        # snap to the kit grid, then to database units
        return int(round(round(v / self.g) * self.g / DBU))

    def box(self, name: str, x0: float, y0: float, x1: float, y1: float) -> kdb.Box:
        b = kdb.Box(self._u(min(x0, x1)), self._u(min(y0, y1)), self._u(max(x0, x1)), self._u(max(y0, y1)))
        self.cell.shapes(self._li(name)).insert(b)
        return b

    def square(self, name: str, cx: float, cy: float, size: float) -> kdb.Box:
        h = size / 2
        return self.box(name, cx - h, cy - h, cx + h, cy + h)

    def label(self, name: str, text: str, x: float, y: float) -> None:
        self.cell.shapes(self._li(name)).insert(kdb.Text(text, kdb.Trans(self._u(x), self._u(y))))

    def region(self, name: str, reg: kdb.Region) -> None:
        """A region (already in database units) on a kit layer."""
        self.cell.shapes(self._li(name)).insert(reg)


def merge_all(layout: kdb.Layout, cell: kdb.Cell) -> None:
    """Merge the shapes on every layer (cleaner GDS, same geometry)."""
    for li in layout.layer_indexes():
        sh = cell.shapes(li)
        if sh.is_empty():
            continue
        texts = [s.text for s in sh.each(kdb.Shapes.STexts)]
        reg = kdb.Region(sh)
        if reg.is_empty():
            continue
        reg.merge()
        sh.clear()
        sh.insert(reg)
        for t in texts:
            sh.insert(t)
