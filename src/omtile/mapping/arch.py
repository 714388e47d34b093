"""The array's logical architecture, read from the spec's [array] table and the PLB's cell table:
configuration points, global pairs, rails. Nothing here holds a number or a pin name."""
from __future__ import annotations

from dataclasses import dataclass

from .. import spec
from .expr import MappingError


@dataclass(frozen=True)
class Point:
    index: int          # place within the PLB's points (scan-chain order)
    name: str
    pin: str            # select, inp0, inp1 or out (a role of the [array] table)
    source: str         # input, const_select, const_data, below, right, column_out
    crossed: bool
    k: int | None = None   # the global input pair of a `source = "input"` point


class Arch:
    def __init__(self, table: dict | None = None):
        a = dict(table if table is not None else spec.load()["array"])
        self.t = a
        self.plb = spec.cell(a["plb"])
        self.max_inputs = int(a["max_inputs"])
        self.max_outputs = int(a["max_outputs"])
        self.max_rows = int(a["max_rows"])
        self.max_cols = int(a["max_cols"])
        self.const_select = int(a["const_select"])
        self.const_data = int(a["const_data"])
        self.drivers = dict(a["drivers"])
        pts: list[Point] = []
        for p in a["points"]:
            if p["source"] == "input":
                for k in range(self.max_inputs):
                    pts.append(Point(len(pts), p["name"].replace("{k}", str(k)), p["pin"], "input", bool(p["crossed"]), k))
            else:
                pts.append(Point(len(pts), p["name"], p["pin"], p["source"], bool(p["crossed"])))
        names = [p.name for p in pts]
        if len(set(names)) != len(names):
            raise MappingError("spec [array]: two configuration points share a name")
        self.points = pts
        self.by_name = {p.name: p for p in pts}
        # pin roles -> the PLB's pairs (true rail, complement rail), from the cell table
        pairs = {p[0]: tuple(p) for p in self.plb["pairs"]}
        self.pairs = {}
        for role in ("select", "inp0", "inp1", "out"):
            pin = a[role]
            if pin not in pairs:
                raise MappingError(f"spec [array] {role} = {pin}: not a dual-rail pair of {self.plb['name']}")
            self.pairs[role] = pairs[pin]

    @property
    def bits_per_plb(self) -> int:
        return len(self.points)

    def find(self, pin: str, source: str, crossed: bool, k: int | None = None) -> Point:
        for p in self.points:
            if p.pin == pin and p.source == source and p.crossed == crossed and (k is None or p.k == k):
                return p
        raise MappingError(f"the array has no configuration point for {pin} from {source}"
                           f"{' ' + str(k) if k is not None else ''} {'crossed' if crossed else 'straight'} (spec [array] points)")

    def const_point(self, pin: str, value: int) -> Point:
        """The point that gives a data pin the constant `value`."""
        return self.find(pin, "const_data", value != self.const_data)

    def pass_point(self, role: str) -> Point:
        """The select point that makes a PLB pass inp0 (role "inp0") or inp1."""
        want = 0 if role == "inp0" else 1
        return self.find("select", "const_select", want != self.const_select)
