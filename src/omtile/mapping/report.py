"""The datasheet's mapping section: the array's logical architecture (spec [array]), the formats
of the emitted files, and the benchmark from <build>/results/mapping.json (naming its run)."""
from __future__ import annotations

import json
from pathlib import Path

from .. import runinfo, spec
from .arch import Arch

SOURCES = {
    "input": "global input pair k of the PLB's row (the k-th variable of the order)",
    "const_select": "the row's constant select pair",
    "const_data": "the row's constant data pair",
    "below": "O/Obar of the PLB below",
    "right": "O/Obar of the PLB on the right",
    "column_out": "the column's output pair (PLB drives it)",
}


def _run(d: dict) -> str:
    r = d.get("run", {})
    return f"`{r.get('command', '?')}`, {r.get('date', '?')}, commit {r.get('commit', '?')} ({r.get('where', '?')})"


def section(build: Path) -> list[str]:
    a = Arch()
    t = a.t
    pr = {k: "/".join(v) for k, v in a.pairs.items()}
    sel = a.driver_cells["input"]
    dat = a.driver_cells["const_data"]
    yt, yf = a.driver_outs
    ev = a.phase_port
    models = ", ".join(f"cells/{n}/{n}.v" for n in [t["plb"], *sorted(set(a.driver_cells.values()))])
    L = ["## Mapping flow (R3)", "",
         "`make map EXPR='...' ORDER=a,b,c OUT=dir` (or `PLA=file`; `python -m omtile.mapping` takes the same as "
         "`--expr --pla --order --out --name`): expression or PLA and variable order -> ROBDD by cofactoring with "
         "complement edges (networkx) -> MSBT -> placement -> via map, bit-stream and structural Verilog "
         "(\"DPA Resistant Logic Arrays for Security Applications\", sections 3.2-3.8). Before any file is written the "
         "flow checks the ROBDD against dd (CUDD: node counts with and without complement edges, node by node, all 2^n "
         "vectors), the placement over the placed graph (every ROBDD edge a neighbour connection or a path through "
         "buffers, the MSBT rule), and the array function in Icarus on all 2^n vectors through the PLB protocol "
         "(pre-discharge, evaluation) three times: the emitted netlist, and the netlists that independent readers make "
         "of the via map and of the bit-stream. A failed check or a bad input is a one-line error, a non-zero exit and "
         "no file.", "",
         "### Logical architecture of the array (spec [array])", "",
         f"PLB: {t['plb']}; Inp_0 = {pr['inp0']} (passed at S=0, Sbar=1: the 0-child), Inp_1 = {pr['inp1']} (the "
         f"1-child), select {pr['select']}, output {pr['out']}. Row 0 is the top row, column 0 the left column; signals "
         f"move up and left: a PLB's output feeds the PLB above (its Inp_0, or its Inp_1 from below) and the PLB on "
         f"the left (its Inp_1). Each row carries {a.max_inputs} global input (select) pairs, one constant select pair "
         f"(logic {a.const_select}: straight it passes Inp_0, crossed Inp_1) and one constant data pair (logic "
         f"{a.const_data}; crossed {1 - a.const_data}); each column one output pair, read at the top edge. "
         f"Array limits: {a.max_inputs} inputs, {a.max_outputs} outputs, {a.max_rows} x {a.max_cols} PLBs.", "",
         "Input drivers (single-rail in, dual-rail out), one a global pair, the driver cells of spec [drivers]: "
         + ", ".join(f"{a.driver_cells[r]} ({a.drivers[r]} driver) on {w}" for r, w in
                     (("input", "the input pairs"), ("const_select", "the constant select pair"),
                      ("const_data", "the constant data pair")))
         + f". In pre-discharge ({a.driver_phase} = 0) a select driver holds both rails at 1, a data driver both at 0; "
         f"in evaluation ({a.driver_phase} = 1) each drives {yt} = {a.driver_in}, {yf} = not {a.driver_in}.", "",
         f"Configuration points of one PLB, in scan-chain order: each is one via site in the via variant and one bit "
         f"(flip-flop) in the bit-stream variant, and joins both rails of a pair, straight or crossed. "
         f"**{a.bits_per_plb} bits per PLB** (the document's routing, section 2.4, needs {t.get('doc_bits_per_plb', '?')}).", "",
         "| bit | point | PLB pair | from | crossed |", "|---|---|---|---|---|"]
    spans = []
    for p in a.points:
        if p.source == "input":
            if p.k == 0:
                spans.append((p.index, p.index + a.max_inputs - 1, p))
            continue
        spans.append((p.index, p.index, p))
    for i0, i1, p in spans:
        bit = f"{i0}" if i0 == i1 else f"{i0}-{i1}"
        tmpl = next(q["name"] for q in t["points"] if q["source"] == "input") if p.source == "input" else p.name
        name = tmpl if p.source != "input" else tmpl + f" (k = 0..{a.max_inputs - 1})"
        L.append(f"| {bit} | {name} | {pr[p.pin]} | {SOURCES.get(p.source, p.source)} | {'yes' if p.crossed else 'no'} |")
    L += ["", "Why these points: with complement edges the 1-edge is never complemented (CUDD's convention), so "
          "Inp_1 needs no crossed point; a node whose two children are one node with opposite polarity (every node "
          "of a parity chain) takes that child once, below, on Inp_0 crossed and Inp_1 straight, so parity of n "
          "inputs is n PLBs and no buffer; a buffer is a PLB on the constant select pair (straight passes Inp_0 "
          "from below, crossed Inp_1 from the right) with its other data input on the constant data pair, so that no "
          "input floats in pre-discharge.", "",
          "### Formats", "",
          "The via map `<name>.vias` and the bit-stream `<name>.bits` are text, one item a line, with the same header: "
          "`omtile-vias 1` or `omtile-bits 1`; `name <name>`; `rows <R>` and `cols <C>` (the mapped region, from row 0 "
          "and column 0); `points <P>` (points per PLB); `inputs <x0> <x1> ...` (global input pair k carries the k-th "
          "input); one `output <name> <column>` per output. The via map then lists one via site a line, "
          "`via <row> <col> <point>`. The bit-stream lists the scan chain, one line a PLB in chain order (row 0 left "
          "to right, then row 1, ...), each line the PLB's P bits in the order of the table above (1: connected). The "
          "first bit of the file belongs to the flip-flop at the chain's input end, so the last bit is shifted in "
          "first. Global input pairs beyond the mapped inputs are driven as inputs tied to 0.", "",
          f"`<name>.v`: module `<name>` with ports `<inputs> {ev} <output> <output>_bar ...` ({ev} = 0 pre-discharge, "
          f"1 evaluation), in the order of the drawn array's ports without its supplies (the drawn array has no pin "
          f"for an input that no PLB uses; the module has a port for every input of the order); one instance of the "
          f"PLB a placed PLB (`plb_<row>_<col>`), one driver cell a global pair in use (`drv_in<k>`, `drv_cs`, "
          f"`drv_cd`: {sel} or {dat}, ports {a.driver_in} {a.driver_phase} {yt} {yf} by name, supplies left out as in "
          f"their models), wires from each source rail to each PLB pin (a crossed point swaps the rails). Simulate it "
          f"with the cells' own models: {models}. The array function check runs them in Icarus without "
          f"-gspecify (functional: the models' specify delays are not applied), each phase bench phase_ns long.", "",
          "`<name>.json`: `inputs` (the order), `outputs`, `nodes_plain` (internal ROBDD nodes without complement "
          "edges), `nodes` (with isomorphic and complementary nodes merged), `dd` (dd's counts), `msbt_vertices`, "
          "`msbt_max_nodes` (the most nodes in one vertex), `columns` and `rows` of the placement, `plbs` (buffers "
          "included), `buffers`, `config_points` (`per_plb`, `total` over the region, `vias` = bits set), "
          "`checks`, `run`.", "",
          "Placement: the ROBDD is unfolded into a tree from each output (a node reached by two paths is placed twice, "
          "as the document's binary tree), except a node whose two children are one node; one MSBT vertex (a chain of "
          "0-edges) a column, starting in its parent's row; each output in its own column, its root in row 0.", ""]
    try:
        d = runinfo.read_result("mapping", build)
    except FileNotFoundError:
        L += ["### Benchmark", "", "Not run in this build (`make map-bench`).", ""]
        return L
    L += ["### Benchmark (printed, not gated)", "",
          f"Whole flow per case (map, the checks, the files written), run {_run(d)}:", "", d["table_md"], ""]
    par = [r for r in d["rows"] if r["case"].startswith("parity")]
    if par:
        L += ["Parity checkers: " + "; ".join(f"{r['case']} ({r['order_name']}) {r['plbs']} PLBs, {r['buffers']} buffers"
                                         for r in par) + ".", ""]
    return L
