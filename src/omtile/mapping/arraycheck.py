"""The array function check: a netlist of the mapped array (the emitted <name>.v, or the netlist
of configuration points read back from the via map or the bit-stream) runs in Icarus through the
PLB protocol on all 2^n input vectors: for each vector a pre-discharge phase (labelled PRE: the
phase pin EV = 0; every output pair must read 0/0) then an evaluation phase (labelled EVAL:
EV = 1; each output pair must read f / not f, f the expression's value). Icarus compiles the
netlist with the cells' own Verilog models (cells/<name>/<name>.v): the PLB (spec [array] plb)
and the driver cells (spec [drivers], one per role of spec [array] drivers). Functional
simulation: Icarus without -gspecify ignores the models' specify blocks, so the outputs settle
without delay; each phase lasts the spec's bench phase_ns. The first failing vector is named
with its inputs.

A check that cannot run (no Icarus, a compile error, output not understood, a time-out) raises
ArrayCheckError: it never passes.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import spec
from ..signoff import logic
from .arch import Arch
from .expr import Function, MappingError, phase_port, vector



class ArrayCheckError(RuntimeError):
    pass


def plb_model() -> Path:
    """The Verilog model of the array's PLB cell (spec array.plb)."""
    return logic.model_path(spec.cell(spec.load()["array"]["plb"]))


def driver_models() -> list[Path]:
    """The Verilog models of the driver cells the mapping's netlists instantiate (spec [drivers],
    by the roles of spec [array] drivers), each once."""
    try:
        cells = sorted(set(Arch().driver_cells.values()))
        return [logic.model_path(spec.cell(n)) for n in cells]
    except (KeyError, MappingError) as ex:
        raise ArrayCheckError(f"array check: driver cells: {ex}") from None


def models() -> list[Path]:
    """Every cell model the array check compiles beside the netlist: the PLB's, the drivers'."""
    return [plb_model(), *driver_models()]


def testbench(top: str, inputs: list[str], outputs: list[str], n_vec: int, phase_ps: float) -> str:
    """Each vector: its inputs set with the phase pin at 0 (pre-discharge, printed as PRE), then
    the phase pin at 1 (evaluation, printed as EVAL); the outputs printed at the end of each phase."""
    ev = phase_port()
    outs = outputs + [o + "_bar" for o in outputs]
    L = ["`timescale 1ps/1fs", "module omtile_map_tb;",
         f"  reg {', '.join(inputs + [ev])};", f"  wire {', '.join(outs)};",
         f"  {top} dut (" + ", ".join(f".{p}({p})" for p in inputs + [ev] + outs) + ");",
         "  initial begin"]
    fmt = " ".join(f"{o}=%b" for o in outs)
    n = len(inputs)
    for k in range(n_vec):
        bits = " ".join(f"{x} = 1'b{(k >> (n - 1 - i)) & 1};" for i, x in enumerate(inputs))
        L.append(f"    {bits} {ev} = 1'b0; #({phase_ps}); $display(\"PRE {k} {fmt}\", {', '.join(outs)});")
        L.append(f"    {ev} = 1'b1; #({phase_ps}); $display(\"EVAL {k} {fmt}\", {', '.join(outs)});")
    L += [f'    $display("DONE {n_vec}");', "    $finish(0);", "  end", "endmodule", ""]
    return "\n".join(L)


def simulate(netlist: Path, top: str, inputs: list[str], outputs: list[str], workdir: Path) -> list[dict]:
    """[(phase, k, {pin: value})] for every vector, read strictly from vvp's output."""
    try:
        logic.icarus_available()
    except logic.LogicError as ex:
        raise ArrayCheckError(str(ex)) from None
    n_vec = 1 << len(inputs)
    phase_ps = float(spec.load()["bench"]["phase_ns"]) * 1000.0
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    tb = wd / "map_tb.v"
    tb.write_text(testbench(top, inputs, outputs, n_vec, phase_ps))
    image = wd / "map_tb.vvp"
    cell_models = models()
    for f in (netlist, *cell_models):
        if not Path(f).is_file():
            raise ArrayCheckError(f"array check: {f} not found")
    try:
        logic.run_tool(["iverilog", "-g2012", "-s", "omtile_map_tb", "-o", str(image), str(tb),
                        str(Path(netlist).resolve()), *(str(f) for f in cell_models)], "iverilog", wd)
        proc = logic.run_tool(["vvp", "-n", str(image)], "vvp", wd)
    except logic.LogicError as ex:
        raise ArrayCheckError(f"array check could not run: {ex}") from None
    outs = outputs + [o + "_bar" for o in outputs]
    line_re = re.compile(r"^(PRE|EVAL) (\d+) " + " ".join(f"{re.escape(o)}=([01xz])" for o in outs) + "$")
    got, done = [], False
    for raw in proc.stdout.splitlines():
        ln = raw.strip()
        if not ln:
            continue
        m = line_re.match(ln)
        if m and not done:
            got.append((m.group(1), int(m.group(2)), dict(zip(outs, m.groups()[2:]))))
            continue
        if ln == f"DONE {n_vec}" and not done:
            done = True
            continue
        raise ArrayCheckError(f"array check: simulator output not understood: {raw!r}")
    want = [(ph, k) for k in range(n_vec) for ph in ("PRE", "EVAL")]
    if not done or [(p, k) for p, k, _ in got] != want:
        raise ArrayCheckError(f"array check: simulator gave {len(got)} of {len(want)} phases"
                              f"{'' if done else ' and no DONE'}")
    return got


def compare(got: list, funcs: list[Function], order: list[str], inputs: list[str]) -> list[str]:
    """Mismatches, each naming the vector; empty when the array computes the functions."""
    if inputs != order:
        return [f"the netlist's inputs {inputs} are not the order {order}"]
    out = []
    for ph, k, vals in got:
        vec = vector(k, order)
        vtxt = " ".join(f"{x}={v}" for x, v in vec.items())
        for f in funcs:
            if ph == "PRE":
                want = ("0", "0")
            else:
                y = f.evaluate(vec)
                want = (str(y), str(1 - y))
            have = (vals[f.name], vals[f.name + "_bar"])
            if have != want:
                what = "pre-discharge" if ph == "PRE" else "evaluation"
                out.append(f"vector {k} ({vtxt}) {what}: {f.name}/{f.name}_bar expected {want[0]}/{want[1]}, "
                           f"got {have[0]}/{have[1]}")
    return out


def run(netlist: Path, top: str, funcs: list[Function], order: list[str], inputs: list[str] | None,
        workdir: Path) -> list[str]:
    ins = inputs if inputs is not None else order
    got = simulate(netlist, top, ins, [f.name for f in funcs], workdir)
    return compare(got, funcs, order, ins)
