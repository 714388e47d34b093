"""Independent readers of the emitted via map and bit-stream (formats in omtile.mapping.emit's
docstring and the datasheet), and the netlist of the array's configuration points they give.

They use nothing of the mapper but the spec's [array] table (the point list, the PLB's pins, the
driver cell of each global pair: spec [drivers]):
each reader turns its file into the set of connected points of every PLB of the region, and
`points_netlist` turns that into Verilog in which every PLB of the region is an instance and
every connected point is one `assign` from its source rail to the PLB's pin rail (a pin with no
point floats: z; two points on one pin fight: x where they differ); its ports and driver cells
are those of the emitted netlist (omtile.mapping.arch: module_ports, driver_line). Every global pair has its
driver: the input pairs beyond the mapped inputs are driven as inputs tied to 0. Any line not understood,
a missing header item, a PLB outside the region or a bit-stream of the wrong length raises
ReadError naming the line.
"""
from __future__ import annotations

from pathlib import Path

from .arch import Arch


class ReadError(ValueError):
    pass


HEADER = ("name", "rows", "cols", "points", "inputs")


def _header(lines: list[str], kind: str, path: Path, arch: Arch) -> tuple[dict, int]:
    if not lines or lines[0].strip() != f"omtile-{kind} 1":
        raise ReadError(f"{path} line 1: not an omtile-{kind} 1 file")
    h: dict = {"outputs": {}}
    k = 1
    while k < len(lines):
        parts = lines[k].split()
        if not parts or parts[0] not in (*HEADER, "output"):
            break
        key = parts[0]
        try:
            if key in ("rows", "cols", "points"):
                if len(parts) != 2:
                    raise ValueError
                h[key] = int(parts[1])
            elif key == "name":
                h[key] = parts[1]
            elif key == "inputs":
                h[key] = parts[1:]
            else:
                h["outputs"][parts[1]] = int(parts[2])
                if len(parts) != 3:
                    raise ValueError
        except (ValueError, IndexError):
            raise ReadError(f"{path} line {k + 1}: bad header line {lines[k]!r}") from None
        k += 1
    missing = [x for x in HEADER if x not in h]
    if missing or not h["outputs"]:
        raise ReadError(f"{path}: header lacks {missing or ['output']}")
    if h["points"] != arch.bits_per_plb:
        raise ReadError(f"{path}: {h['points']} points per PLB, the spec's array has {arch.bits_per_plb}")
    if h["rows"] < 1 or h["cols"] < 1 or h["rows"] > arch.max_rows or h["cols"] > arch.max_cols:
        raise ReadError(f"{path}: region {h['rows']} x {h['cols']} outside the array")
    for o, c in h["outputs"].items():
        if not 0 <= c < h["cols"]:
            raise ReadError(f"{path}: output {o} on column {c}, outside the region")
    return h, k


def _lines(path: Path) -> list[str]:
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as ex:
        raise ReadError(f"{path}: cannot read ({ex.__class__.__name__})") from None


def read_vias(path: Path, arch: Arch) -> tuple[dict, dict[tuple[int, int], set[str]]]:
    lines = _lines(path)
    h, k = _header(lines, "vias", path, arch)
    pts: dict[tuple[int, int], set[str]] = {}
    for i in range(k, len(lines)):
        parts = lines[i].split()
        if not parts:
            continue
        if len(parts) != 4 or parts[0] != "via":
            raise ReadError(f"{path} line {i + 1}: not a via line: {lines[i]!r}")
        try:
            r, c = int(parts[1]), int(parts[2])
        except ValueError:
            raise ReadError(f"{path} line {i + 1}: bad row or column: {lines[i]!r}") from None
        if not (0 <= r < h["rows"] and 0 <= c < h["cols"]):
            raise ReadError(f"{path} line {i + 1}: PLB ({r}, {c}) outside the {h['rows']} x {h['cols']} region")
        if parts[3] not in arch.by_name:
            raise ReadError(f"{path} line {i + 1}: unknown configuration point {parts[3]!r}")
        s = pts.setdefault((r, c), set())
        if parts[3] in s:
            raise ReadError(f"{path} line {i + 1}: via {parts[3]} of PLB ({r}, {c}) listed twice")
        s.add(parts[3])
    return h, pts


def read_bits(path: Path, arch: Arch) -> tuple[dict, dict[tuple[int, int], set[str]]]:
    lines = _lines(path)
    h, k = _header(lines, "bits", path, arch)
    body = [(i, ln.strip()) for i, ln in enumerate(lines[k:], k + 1) if ln.strip()]
    n = h["rows"] * h["cols"]
    if len(body) != n:
        raise ReadError(f"{path}: {len(body)} PLB lines, the {h['rows']} x {h['cols']} region has {n}")
    pts: dict[tuple[int, int], set[str]] = {}
    for j, (i, ln) in enumerate(body):
        if len(ln) != h["points"] or set(ln) - {"0", "1"}:
            raise ReadError(f"{path} line {i}: not {h['points']} bits: {ln!r}")
        r, c = divmod(j, h["cols"])
        on = {arch.points[b].name for b, ch in enumerate(ln) if ch == "1"}
        if on:
            pts[(r, c)] = on
    return h, pts


def points_netlist(h: dict, pts: dict[tuple[int, int], set[str]], arch: Arch, module: str) -> str:
    """Verilog of the region: every PLB an instance, every connected point an assign."""
    plb = arch.plb["name"]
    roles = {k: arch.pairs[k] for k in ("select", "inp0", "inp1", "out")}
    ins, outs = h["inputs"], list(h["outputs"])
    rows, cols = h["rows"], h["cols"]
    ports = arch.module_ports(ins, outs)
    n_in = len(ins) + 1
    L = [f"// {module}: netlist of the configuration points read back from {h['name']} (omtile.mapping.readers)",
         *arch.driver_comment(),
         "`timescale 1ps/1fs",
         f"module {module} ({', '.join(ports)});",
         f"  input {', '.join(ports[:n_in])};",
         f"  output {', '.join(ports[n_in:])};"]
    for k in range(arch.max_inputs):
        L.append(f"  wire g_in{k}_t, g_in{k}_f;")
        x = ins[k] if k < len(ins) else "1'b0"       # a pair beyond the mapped inputs: its input tied to 0
        L.append(arch.driver_line("input", f"drv_in{k}", x, f"g_in{k}_t", f"g_in{k}_f"))
    L.append("  wire g_cs_t, g_cs_f, g_cd_t, g_cd_f;")
    L.append(arch.driver_line("const_select", "drv_cs", f"1'b{arch.const_select}", "g_cs_t", "g_cs_f"))
    L.append(arch.driver_line("const_data", "drv_cd", f"1'b{arch.const_data}", "g_cd_t", "g_cd_f"))
    for c in range(cols):
        L.append(f"  wire col{c}_t, col{c}_f;")
    for r in range(rows + 1):
        for c in range(cols + 1):
            L.append(f"  wire o_{r}_{c}_t, o_{r}_{c}_f;")     # row `rows` and column `cols`: the edge, undriven
    for r in range(rows):
        for c in range(cols):
            w = {role: (f"p_{r}_{c}_{role}_t", f"p_{r}_{c}_{role}_f") for role in ("select", "inp0", "inp1")}
            L.append("  wire " + ", ".join(x for pair in w.values() for x in pair) + ";")
            conn = {roles[role][i]: w[role][i] for role in w for i in (0, 1)}
            conn[roles["out"][0]], conn[roles["out"][1]] = f"o_{r}_{c}_t", f"o_{r}_{c}_f"
            L.append(f"  {plb} plb_{r}_{c} (" + ", ".join(f".{q}({conn[q]})" for q in arch.plb["ports"] if q in conn) + ");")
            for name in sorted(pts.get((r, c), ()), key=lambda n: arch.by_name[n].index):
                p = arch.by_name[name]
                if p.source == "input":
                    t, f = f"g_in{p.k}_t", f"g_in{p.k}_f"
                elif p.source == "const_select":
                    t, f = "g_cs_t", "g_cs_f"
                elif p.source == "const_data":
                    t, f = "g_cd_t", "g_cd_f"
                elif p.source == "below":
                    t, f = f"o_{r + 1}_{c}_t", f"o_{r + 1}_{c}_f"
                elif p.source == "right":
                    t, f = f"o_{r}_{c + 1}_t", f"o_{r}_{c + 1}_f"
                elif p.source == "column_out":
                    t, f = f"o_{r}_{c}_t", f"o_{r}_{c}_f"
                else:
                    raise ReadError(f"point {name}: unknown source {p.source}")
                if p.crossed:
                    t, f = f, t
                if p.pin == "out":
                    L.append(f"  assign col{c}_t = {t}; assign col{c}_f = {f};   // {name}")
                else:
                    L.append(f"  assign {w[p.pin][0]} = {t}; assign {w[p.pin][1]} = {f};   // {name}")
    for o, c in h["outputs"].items():
        L.append(f"  assign {o} = col{c}_t; assign {o}_bar = col{c}_f;")
    L += ["endmodule", ""]
    return "\n".join(L)
