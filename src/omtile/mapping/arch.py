"""The array's logical architecture, read from the spec's [array] table and the PLB's cell table:
configuration points, global pairs, rails. Nothing here holds a number or a pin name."""
from __future__ import annotations

from dataclasses import dataclass

from .. import spec
from .expr import MappingError, phase_port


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
        self.drivers = dict(a["drivers"])          # role of a global pair -> "select" or "data"
        # the input driver cells (spec [drivers]) and their logic ports; the array's phase pin
        d = spec.load()["drivers"]
        try:
            self.driver_cells = {role: d[kind] for role, kind in self.drivers.items()}
        except KeyError as ex:
            raise MappingError(f"spec [array] drivers: spec [drivers] names no {ex} driver cell") from None
        missing = [r for r in ("input", "const_select", "const_data") if r not in self.driver_cells]
        if missing:
            raise MappingError(f"spec [array] drivers: no driver for {missing}")
        self.driver_in, self.driver_phase = d["input"], d["phase"]
        self.driver_outs = tuple(d["outputs"])     # (true rail, complement rail)
        if len(self.driver_outs) != 2:
            raise MappingError(f"spec [drivers] outputs {list(self.driver_outs)}: not a true and a complement rail")
        self.phase_port = phase_port()           # the netlists' phase input: the drawn array's phase pin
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

    def driver_line(self, role: str, inst: str, x: str, t: str, f: str) -> str:
        """A Verilog instance of the driver cell of a global pair's role (input, const_select,
        const_data), ports by name (its model's X EV Y Ybar, spec [drivers]; supplies omitted as in
        the model): single-rail input x, the module's phase port, rails t (true) and f."""
        yt, yf = self.driver_outs
        return (f"  {self.driver_cells[role]} {inst} (.{self.driver_in}({x}), .{self.driver_phase}({self.phase_port}), "
                f".{yt}({t}), .{yf}({f}));")

    def driver_comment(self) -> list[str]:
        """The header lines of a netlist of the mapping that name its driver cells and its ports."""
        c = self.driver_cells
        sel = sorted({c[r] for r in c if self.drivers[r] == "select"})
        dat = sorted({c[r] for r in c if self.drivers[r] == "data"})
        models = ", ".join(f"cells/{n}/{n}.v" for n in sorted(set(c.values())))
        ev, (yt, yf) = self.phase_port, self.driver_outs
        return [f"// Input drivers: the driver cells {', '.join(sel)} (select pairs: both rails 1 in pre-discharge) and "
                f"{', '.join(dat)} (data pairs: both rails 0),",
                f"// one a global pair, ports by name ({self.driver_in} {self.driver_phase} {yt} {yf}; supplies left out, "
                f"as in their models {models}).",
                f"// {ev} = 0: pre-discharge; {ev} = 1: evaluation ({yt} = {self.driver_in}, {yf} = not {self.driver_in}).",
                f"// Ports in the order of the drawn array's (omtile.arrays.via_array), its supplies left out: the inputs,",
                f"// {ev}, each output then its complement <out>_bar. The drawn array has no pin for an input that no PLB",
                "// uses; this module has a port for every input of the order."]

    def module_ports(self, inputs: list[str], outputs: list[str]) -> list[str]:
        """The ports of the mapping's netlists, in the order of the drawn array's
        (omtile.arrays.via_array) without its supplies: the inputs, the phase pin, then each output
        followed by its complement <out>_bar."""
        return list(inputs) + [self.phase_port] + [o + sfx for o in outputs for sfx in ("", "_bar")]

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
