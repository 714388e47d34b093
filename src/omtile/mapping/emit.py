"""Writers of the mapped array: the via map, the bit-stream and the structural Verilog netlist.

Via map (<name>.vias) and bit-stream (<name>.bits) share a header, one item a line:
    omtile-vias 1 | omtile-bits 1      format and version
    name <name>
    rows <R>                           the mapped region: rows from the top (row 0) ...
    cols <C>                           ... columns from the left (column 0)
    points <P>                         configuration points per PLB (spec [array] points)
    inputs <x0> <x1> ...               global input pair k carries the k-th input of the order
    output <name> <col>                one line an output: the column whose output pair it leaves on
Then the via map lists one via site a line, `via <row> <col> <point>`; the bit-stream lists the
scan chain, one line a PLB in chain order (row 0 left to right, then row 1, ...), each line the
PLB's P bits in the order of spec [array] points (1: the point is connected). The first bit of
the file belongs to the flip-flop at the chain's input end; shifting loads the last bit first.
"""
from __future__ import annotations

from .arch import Arch
from .place import Placement


def header(kind: str, name: str, pl_rows: int, pl_cols: int, arch: Arch, inputs: list[str],
           outputs: dict[str, int]) -> list[str]:
    L = [f"omtile-{kind} 1", f"name {name}", f"rows {pl_rows}", f"cols {pl_cols}",
         f"points {arch.bits_per_plb}", "inputs " + " ".join(inputs)]
    L += [f"output {o} {c}" for o, c in outputs.items()]
    return L


def via_map(name: str, pl: Placement, arch: Arch, inputs: list[str]) -> str:
    L = header("vias", name, pl.rows, pl.cols, arch, inputs, {o: rc[1] for o, rc in pl.outputs.items()})
    for (r, c) in sorted(pl.grid):
        pts = pl.grid[(r, c)].points
        for p in arch.points:
            if p.name in pts:
                L.append(f"via {r} {c} {p.name}")
    return "\n".join(L) + "\n"


def bit_stream(name: str, pl: Placement, arch: Arch, inputs: list[str]) -> str:
    L = header("bits", name, pl.rows, pl.cols, arch, inputs, {o: rc[1] for o, rc in pl.outputs.items()})
    for r in range(pl.rows):
        for c in range(pl.cols):
            pts = pl.grid[(r, c)].points if (r, c) in pl.grid else set()
            L.append("".join("1" if p.name in pts else "0" for p in arch.points))
    return "\n".join(L) + "\n"


def verilog(name: str, pl: Placement, arch: Arch, inputs: list[str]) -> str:
    """Structural netlist: one PLB instance per placed PLB, one driver cell (spec [drivers]) per
    global pair in use, wires straight from each source rail to each PLB pin (crossed points swap
    the rails)."""
    plb = arch.plb["name"]
    (s_t, s_f), (a_t, a_f), (b_t, b_f), (o_t, o_f) = (arch.pairs[k] for k in ("select", "inp0", "inp1", "out"))
    role_pins = {"select": (s_t, s_f), "inp0": (a_t, a_f), "inp1": (b_t, b_f)}
    outs = list(pl.outputs)
    ports = arch.module_ports(inputs, outs)
    n_in = len(inputs) + 1
    L = [f"// {name}: structural netlist of the mapped array (python -m omtile.mapping).",
         f"// PLB instances of {plb} (cells/{plb}/{plb}.v).",
         *arch.driver_comment(),
         "`timescale 1ps/1fs",
         f"module {name} ({', '.join(ports)});",
         f"  input {', '.join(ports[:n_in])};",
         f"  output {', '.join(ports[n_in:])};"]
    used_inputs = sorted({arch.by_name[n].k for p in pl.grid.values() for n in p.points
                          if arch.by_name[n].source == "input"})
    need_cs = any(arch.by_name[n].source == "const_select" for p in pl.grid.values() for n in p.points)
    need_cd = any(arch.by_name[n].source == "const_data" for p in pl.grid.values() for n in p.points)
    for k in used_inputs:
        L.append(f"  wire g_in{k}_t, g_in{k}_f;")
        L.append(arch.driver_line("input", f"drv_in{k}", inputs[k], f"g_in{k}_t", f"g_in{k}_f"))
    if need_cs:
        L.append("  wire g_cs_t, g_cs_f;")
        L.append(arch.driver_line("const_select", "drv_cs", f"1'b{arch.const_select}", "g_cs_t", "g_cs_f"))
    if need_cd:
        L.append("  wire g_cd_t, g_cd_f;")
        L.append(arch.driver_line("const_data", "drv_cd", f"1'b{arch.const_data}", "g_cd_t", "g_cd_f"))
    for (r, c) in sorted(pl.grid):
        L.append(f"  wire o_{r}_{c}_t, o_{r}_{c}_f;")

    def src(p) -> tuple[str, str]:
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
        else:
            raise ValueError(p.source)
        return (f, t) if p.crossed else (t, f)
    assigns = []
    for (r, c) in sorted(pl.grid):
        conn = {}
        outp = None
        for n in sorted(pl.grid[(r, c)].points, key=lambda n: arch.by_name[n].index):
            p = arch.by_name[n]
            if p.pin == "out":
                outp = p
                continue
            t, f = src(p)
            pt, pf = role_pins[p.pin]
            conn[pt], conn[pf] = t, f
        conn[o_t], conn[o_f] = f"o_{r}_{c}_t", f"o_{r}_{c}_f"
        ports_ = [q for q in arch.plb["ports"] if q in conn]
        L.append(f"  {plb} plb_{r}_{c} (" + ", ".join(f".{q}({conn[q]})" for q in ports_) + ");")
        if outp is not None:
            o = next(k for k, rc in pl.outputs.items() if rc == (r, c))
            t, f = f"o_{r}_{c}_t", f"o_{r}_{c}_f"
            if outp.crossed:
                t, f = f, t
            assigns += [f"  assign {o} = {t};", f"  assign {o}_bar = {f};"]
    L += assigns
    L += ["endmodule", ""]
    return "\n".join(L)

