"""The reference build of R5: each function of spec [reference] built by Yosys and
OpenROAD-flow-scripts (ORFS) on the kit's standard cells, for its area and delay beside our arrays.

    python -m omtile.reference [--func ID ...] [--build DIR]      (make reference [FUNC=ID])

Per function, in <build>/reference/<id>/ (outside the repository's tracked files):
  <id>.v          the function as a Verilog assign, written from the tree that the mapping flow's
                  expression parser (omtile.mapping.expr) makes of the same expression text
  constraint.sdc  a virtual clock (spec reference.clock_period_ns), input and output delays 0, the
                  input slew and output load of spec [bench] (input_slew_ps, load_ff)
  config.mk       the ORFS design configuration: the kit's technology LEF, cell LEF, Liberty (typ,
                  and slow) and GDS in place of the platform's copies; die and core of the spec;
                  OR_SEED fixed; no port buffers when spec reference.buffer_ports is false
  work/           ORFS's WORK_HOME (logs, objects, reports, results)
  check/          the independent re-runs below

Figures (a report, not gated): cell count and cell area of the synthesised netlist (Yosys's
statistics) and of the routed block (the flow's final metrics, fill and decap cells not
counted), core and die area (the flow's metrics), the worst input-to-output path delay at typ
(the flow's final report: clock period minus worst setup slack) and at slow (openroad on the
flow's final database with the kit's slow Liberty and the flow's SPEF).

Cross-checks (a gate): each figure against an independent route, |a - b| <= max(rel x |b|, abs)
(spec reference.xcheck): the cell count and area recomputed from the instance list of the
synthesised Verilog and of the routed DEF with the SIZE lines of the kit's cell LEF; core area
from the DEF's rows and the kit's site size, die area from the DEF's DIEAREA; each corner's
delay re-run by OpenSTA (sta) on the routed Verilog with the kit's Liberty and the flow's SPEF.
The detailed router's DRC violation count must be at most spec limits.drc_errors (a gate).
Function check (a gate): the written Verilog, the synthesised netlist and the routed netlist
simulated in Icarus (kit cell models) on all 2^n input vectors against omtile.mapping.expr's
evaluator. A tool that fails, a missing report and a number that cannot be read fail the run;
none is read as zero.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import runinfo, spec, tech
from .mapping import expr as mexpr
from .signoff import kit
from .signoff.kit import SignoffError

STEP = "reference"


# ------------------------------------------------------------------------------------ the spec

def params() -> dict:
    return spec.load()["reference"]


def functions() -> list[dict]:
    return list(params()["functions"])


def function(fid: str) -> dict:
    hits = [f for f in functions() if f["id"] == fid]
    if len(hits) != 1:
        raise KeyError(f"function {fid} is not in spec [reference] functions ({[f['id'] for f in functions()]})")
    return hits[0]


def order_of(fn: dict) -> list[str]:
    return [v.strip() for v in fn["order"].split(",") if v.strip()]


# ------------------------------------------------------------------------------------ Verilog

_BINOP = {"and": "&", "or": "|", "xor": "^"}


def verilog_expr(tree) -> str:
    """A Verilog expression of an omtile.mapping.expr tree, every operation in parentheses."""
    op = tree[0]
    if op == "var":
        return tree[1]
    if op == "const":
        return f"1'b{int(tree[1])}"
    if op == "not":
        return f"(~{verilog_expr(tree[1])})"
    if op == "ite":
        return f"({verilog_expr(tree[1])} ? {verilog_expr(tree[2])} : {verilog_expr(tree[3])})"
    if op in _BINOP:
        return f"({verilog_expr(tree[1])} {_BINOP[op]} {verilog_expr(tree[2])})"
    raise SignoffError(f"unknown node {op!r} in an expression tree")


def parse_function(text: str, order: list[str], out: str):
    """(tree, order) of an expression, parsed and checked by the mapping flow's own reader."""
    funcs, order = mexpr.from_expr(text, order, spec.load()["array"]["max_inputs"], name=out)
    return funcs[0].tree, order


def verilog(module: str, text: str, order: list[str], out: str) -> str:
    """The function as a Verilog module: one input a variable of the order, one output `out`."""
    tree, order = parse_function(text, order, out)
    return "\n".join([
        f"// {module}: {text}",
        "// written by omtile.reference from the mapping flow's parse of the expression",
        f"module {module} ({', '.join(order + [out])});",
        f"  input {', '.join(order)};",
        f"  output {out};",
        f"  assign {out} = {verilog_expr(tree)};",
        "endmodule", ""])


def expected_table(text: str, order: list[str], out: str) -> list[int]:
    """The function's value at each vector k of the 2^n (mapping's convention: the first
    variable of the order is the most significant bit)."""
    tree, order = parse_function(text, order, out)
    return [mexpr.evaluate(tree, mexpr.vector(k, order)) for k in range(1 << len(order))]


# ------------------------------------------------------------------------------------ ORFS set-up

def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh or not (Path(fh) / "Makefile").is_file():
        raise SignoffError(f"FLOW_HOME ({fh}) is not set or holds no ORFS Makefile")
    p = Path(fh) / "platforms" / params()["platform"]
    if not (p / "config.mk").is_file():
        raise SignoffError(f"ORFS platform {params()['platform']} missing: {p}")
    return Path(fh)


def _ns(ps: float) -> str:
    return f"{ps / 1000.0:.6g}"


def sdc_text(fn: dict) -> str:
    """The constraints: a virtual clock, zero external delays, the bench's input slew and load."""
    p, b = params(), spec.load()["bench"]
    return "\n".join([
        f"current_design {fn['id']}",
        f"create_clock -name vclk -period {p['clock_period_ns']}",
        "set_input_delay 0 -clock vclk [all_inputs]",
        "set_output_delay 0 -clock vclk [all_outputs]",
        f"set_input_transition {_ns(b['input_slew_ps'])} [all_inputs]",
        f"set_load {b['load_ff'] / 1000.0:.6g} [all_outputs]", ""])


def kit_files() -> dict[str, Path]:
    d, lib = tech.stdcell_dir(), spec.load()["kit"]["stdcell_lib"]
    files = {"tech_lef": kit.tech_lef(), "cell_lef": d / "lef" / f"{lib}.lef",
             "gds": d / "gds" / f"{lib}.gds", "verilog": d / "verilog" / f"{lib}.v"}
    for c in set([params()["corner"], *params()["sta_corners"]]):
        files[f"lib_{c}"] = kit.kit_liberty(c)
    for k, f in files.items():
        if not f.is_file():
            raise SignoffError(f"kit file missing ({k}): {f}")
    return files


def verilog_models() -> list[Path]:
    """The kit's cell models for Icarus: every Verilog file of the library's verilog folder (the
    cells and the primitives they use)."""
    k = kit_files()["verilog"]
    return sorted(k.parent.glob("*.v"))


def config_text(fn: dict, folder: Path) -> str:
    p, k = params(), kit_files()
    slow = [c for c in p["sta_corners"] if c != p["corner"]]
    lines = [
        f"export DESIGN_NAME = {fn['id']}",
        f"export DESIGN_NICKNAME = {fn['id']}",
        f"export PLATFORM = {p['platform']}",
        f"export VERILOG_FILES = {folder / (fn['id'] + '.v')}",
        f"export SDC_FILE = {folder / 'constraint.sdc'}",
        f"export WORK_HOME = {folder / 'work'}",
        "export DIE_AREA = " + " ".join(f"{v:g}" for v in p["die_um"]),
        "export CORE_AREA = " + " ".join(f"{v:g}" for v in p["core_um"]),
        f"export TECH_LEF = {k['tech_lef']}",
        f"export SC_LEF = {k['cell_lef']}",
        f"export GDS_FILES = {k['gds']}",
        f"export LIB_FILES = {k['lib_' + p['corner']]}",
        f"export TYP_LIB_FILES = {k['lib_' + p['corner']]}",
    ]
    if slow:
        lines.append(f"export SLOW_LIB_FILES = {k['lib_' + slow[0]]}")
    lines += [f"export DONT_BUFFER_PORTS = {0 if p['buffer_ports'] else 1}",
              f"export OR_SEED = {p['or_seed']}",
              f"export NUM_CORES = {p['num_cores']}", ""]
    return "\n".join(lines)


def prepare(fn: dict, folder: Path) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{fn['id']}.v").write_text(verilog(fn["id"], fn["expr"], order_of(fn), fn["out"]))
    (folder / "constraint.sdc").write_text(sdc_text(fn))
    (folder / "config.mk").write_text(config_text(fn, folder))


def orfs_paths(fn: dict, folder: Path) -> dict[str, Path]:
    p, i = params()["platform"], fn["id"]
    w = folder / "work"
    return {"results": w / "results" / p / i / "base", "reports": w / "reports" / p / i / "base",
            "logs": w / "logs" / p / i / "base"}


def run_orfs(fn: dict, folder: Path) -> dict:
    """make -f $FLOW_HOME/Makefile DESIGN_CONFIG=config.mk in the function's folder."""
    fh = flow_home()
    cmd = ["make", "-f", str(fh / "Makefile"), f"DESIGN_CONFIG={folder / 'config.mk'}", f"FLOW_HOME={fh}"]
    log = folder / "orfs.log"
    rc, secs = kit.run(cmd, cwd=folder, log=log, timeout=float(params()["timeout_s"]),
                       env={"TMPDIR": "/tmp", "FLOW_HOME": str(fh)})
    if rc != 0:
        tail = "\n".join(log.read_text().splitlines()[-15:]) if log.exists() else ""
        raise SignoffError(f"ORFS run of {fn['id']} exited {rc} (log {log}):\n{tail}")
    return {"command": " ".join(cmd), "cwd": str(folder), "seconds": round(secs, 1), "log": str(log),
            "run": runinfo.stamp()}


# ------------------------------------------------------------------------------------ readers

def need_file(p: Path, what: str) -> Path:
    if not p.is_file():
        raise SignoffError(f"{what} missing: {p}")
    return p


def _num(text: str, what: str) -> float:
    try:
        v = float(text)
    except (TypeError, ValueError):
        raise SignoffError(f"{what}: {text!r} is not a number") from None
    if v != v or v in (float("inf"), float("-inf")):
        raise SignoffError(f"{what}: {text!r} is not a finite number")
    return v


def read_metrics(path: Path, keys: list[str]) -> dict[str, float]:
    """Numbers of the flow's metrics file (a missing file or key, or a value that is not a
    number, fails)."""
    need_file(path, "ORFS metrics")
    try:
        d = json.loads(path.read_text())
    except json.JSONDecodeError as ex:
        raise SignoffError(f"ORFS metrics {path}: not JSON ({ex})") from None
    out = {}
    for k in keys:
        if k not in d:
            raise SignoffError(f"ORFS metrics {path}: no {k}")
        if isinstance(d[k], bool) or not isinstance(d[k], (int, float, str)):
            raise SignoffError(f"ORFS metrics {path}: {k} = {d[k]!r} is not a number")
        out[k] = _num(d[k], f"ORFS metrics {path.name} {k}")
    return out


def read_synth_stat(path: Path, top: str) -> dict:
    """Yosys's statistics (synth_stat.txt): cell count and chip area of the top module."""
    text = need_file(path, "Yosys statistics").read_text()
    m = re.search(r"Chip area for (?:top )?module '\\?" + re.escape(top) + r"':\s*(\S+)", text)
    n = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", text, re.M)
    if not m or not n:
        raise SignoffError(f"Yosys statistics {path}: no {'chip area' if not m else 'cell count'} line for {top}")
    return {"cells": int(n.group(1)), "area_um2": _num(m.group(1), f"Yosys chip area of {top}")}


def read_lef_macros(path: Path) -> dict[str, dict]:
    """MACRO name -> {class, w, h} of a cell LEF."""
    text = need_file(path, "kit cell LEF").read_text()
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", text, re.M | re.S):
        body = m.group(2)
        c = re.search(r"^\s*CLASS\s+([^;]+);", body, re.M)
        s = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
        if not c or not s:
            raise SignoffError(f"{path}: MACRO {m.group(1)} has no CLASS or SIZE line")
        out[m.group(1)] = {"class": " ".join(c.group(1).split()),
                           "w": _num(s.group(1), f"LEF {m.group(1)} SIZE"),
                           "h": _num(s.group(2), f"LEF {m.group(1)} SIZE")}
    if not out:
        raise SignoffError(f"{path}: no MACRO read")
    return out


def read_site(path: Path, site: str) -> tuple[float, float]:
    text = need_file(path, "kit LEF").read_text()
    m = re.search(r"^SITE\s+" + re.escape(site) + r"\b(.*?)^END\s+" + re.escape(site), text, re.M | re.S)
    s = m and re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", m.group(1))
    if not s:
        raise SignoffError(f"{path}: no SIZE of SITE {site}")
    return _num(s.group(1), f"SITE {site}"), _num(s.group(2), f"SITE {site}")


def is_filler(macro: dict) -> bool:
    """Fill and decap cells (LEF CLASS CORE SPACER): not cells of the function."""
    return macro["class"] == "CORE SPACER"


def read_def(path: Path) -> dict:
    """Components (instance, cell), rows (site, count), die box (um) of a DEF."""
    text = need_file(path, "routed DEF").read_text()
    u = re.search(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    die = re.search(r"^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", text, re.M)
    comp = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not u or not die or not comp:
        raise SignoffError(f"DEF {path}: no {'UNITS' if not u else 'DIEAREA' if not die else 'COMPONENTS'} section")
    dbu = int(u.group(1))
    insts = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", comp.group(2), re.M)
    if len(insts) != int(comp.group(1)):
        raise SignoffError(f"DEF {path}: COMPONENTS {comp.group(1)} but {len(insts)} read")
    rows = [(m.group(1), int(m.group(2)), int(m.group(3)))
            for m in re.finditer(r"^ROW\s+\S+\s+(\S+)\s+-?\d+\s+-?\d+\s+\S+\s+DO\s+(\d+)\s+BY\s+(\d+)", text, re.M)]
    x0, y0, x1, y1 = (int(v) / dbu for v in die.groups())
    return {"insts": insts, "rows": rows, "die_um2": (x1 - x0) * (y1 - y0)}


def netlist_cells(path: Path, macros: dict) -> list[str]:
    """The cell of each instance of a structural Verilog netlist (cells the kit LEF holds)."""
    text = need_file(path, "netlist").read_text()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", "", text, flags=re.S)
    cells = [m.group(1) for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s+(?:\\\S+|[A-Za-z_]\w*)\s*\(", text, re.M)
             if m.group(1) not in ("module", "input", "output", "wire", "assign")]
    unknown = sorted({c for c in cells if c not in macros})
    if unknown:
        raise SignoffError(f"netlist {path}: cells not in the kit LEF: {unknown}")
    return cells


def cell_area(cells: list[str], macros: dict) -> tuple[int, float]:
    """(count, area um2) of the function's cells of a list (fill and decap cells left out)."""
    keep = [c for c in cells if not is_filler(macros[c])]
    return len(keep), sum(macros[c]["w"] * macros[c]["h"] for c in keep)


def def_cells(d: dict, macros: dict) -> list[str]:
    unknown = sorted({c for _, c in d["insts"] if c not in macros})
    if unknown:
        raise SignoffError(f"DEF: cells not in the kit LEF: {unknown}")
    return [c for _, c in d["insts"]]


# ------------------------------------------------------------------------------------ timing

def constraints_tcl(fn: dict) -> str:
    return "\n".join(l for l in sdc_text(fn).splitlines() if not l.startswith("current_design"))


_ARRIVAL = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+data arrival time\s*$", re.M)


def parse_worst_path(text: str, what: str) -> dict:
    """The worst path of an OpenSTA report_checks -path_delay max: arrival (ns), start, end."""
    if "OMTILE_DONE" not in text:
        raise SignoffError(f"{what}: the run did not reach its end")
    a = _ARRIVAL.search(text)
    s = re.search(r"^Startpoint:\s+(\S+)", text, re.M)
    e = re.search(r"^Endpoint:\s+(\S+)", text, re.M)
    if not a or not s or not e:
        raise SignoffError(f"{what}: no path in the report")
    return {"delay_ns": _num(a.group(1), f"{what} arrival"), "from": s.group(1), "to": e.group(1)}


def sta_tcl(fn: dict, netlist: Path, spef: Path, lib: Path) -> str:
    """OpenSTA (sta) on the routed Verilog netlist with a kit Liberty and the flow's SPEF."""
    return "\n".join([
        f"read_liberty {lib}",
        f"read_verilog {netlist}",
        f"link_design {fn['id']}",
        f"read_spef {spef}",
        constraints_tcl(fn),
        "report_checks -path_delay max -digits 4",
        'puts "OMTILE_DONE"', ""])


def odb_tcl(fn: dict, odb: Path, spef: Path, lib: Path) -> str:
    """openroad on the flow's final database with a kit Liberty and the flow's SPEF."""
    return "\n".join([
        f"read_liberty {lib}",
        f"read_db {odb}",
        f"read_spef {spef}",
        constraints_tcl(fn),
        "report_checks -path_delay max -digits 4",
        'puts "OMTILE_DONE"', ""])


def run_tcl(tool: str, script: str, run_dir: Path, name: str) -> str:
    run_dir.mkdir(parents=True, exist_ok=True)
    f = run_dir / f"{name}.tcl"
    f.write_text(script)
    exe = kit.need_tool(tool)
    cmd = [exe, "-no_init", "-exit", str(f)]         # the same options for sta and openroad
    log = run_dir / f"{name}.out"
    rc, _ = kit.run(cmd, cwd=run_dir, log=log, timeout=kit.tool_timeout("sta_s"))
    text = log.read_text()
    if rc != 0:
        raise SignoffError(f"{tool} {f} exited {rc}: {text[-600:]}")
    return text


# ------------------------------------------------------------------------------------ Icarus

def testbench(module: str, order: list[str], out: str, table: list[int]) -> str:
    n = len(order)
    bits = "".join(str(table[k]) for k in reversed(range(1 << n)))
    conns = ", ".join([f".{v}(v[{n - 1 - i}])" for i, v in enumerate(order)] + [f".{out}(y)"])
    return "\n".join([
        "`timescale 1ns/10ps",
        "module omtile_ref_tb;",
        f"  reg [{n - 1}:0] v;",
        "  wire y;",
        f"  reg [{(1 << n) - 1}:0] expect_;",
        "  integer k, errors;",
        f"  {module} dut ({conns});",
        "  initial begin",
        f"    expect_ = {1 << n}'b{bits};",
        "    errors = 0;",
        f"    for (k = 0; k < {1 << n}; k = k + 1) begin",
        "      v = k;",
        "      #10;",
        "      if (y !== expect_[k]) begin",
        "        errors = errors + 1;",
        '        $display("MISMATCH vector %0d got %b expected %b", k, y, expect_[k]);',
        "      end",
        "    end",
        f'    $display("OMTILE_DONE vectors=%0d errors=%0d", {1 << n}, errors);',
        "    $finish;",
        "  end",
        "endmodule", ""])


def icarus_check(fn: dict, sources: list[Path], run_dir: Path, name: str) -> dict:
    """The netlist (with the kit cell models) in Icarus on every input vector, against the
    mapping flow's evaluator of the expression."""
    order = order_of(fn)
    table = expected_table(fn["expr"], order, fn["out"])
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = run_dir / f"{name}_tb.v"
    tb.write_text(testbench(fn["id"], order, fn["out"], table))
    for s in sources:
        need_file(s, "Icarus source")
    vvp = run_dir / f"{name}.vvp"
    to = kit.tool_timeout("icarus_s")
    rc, _ = kit.run([kit.need_tool("iverilog"), "-g2012", "-o", str(vvp), str(tb), *map(str, sources)],
                    cwd=run_dir, log=run_dir / f"{name}_iverilog.out", timeout=to)
    if rc != 0:
        raise SignoffError(f"iverilog on {name} exited {rc}: {(run_dir / f'{name}_iverilog.out').read_text()[-600:]}")
    rc, _ = kit.run([kit.need_tool("vvp"), "-n", str(vvp)], cwd=run_dir, log=run_dir / f"{name}_vvp.out", timeout=to)
    text = (run_dir / f"{name}_vvp.out").read_text()
    m = re.search(r"OMTILE_DONE vectors=(\d+) errors=(\d+)", text)
    if rc != 0 or not m:
        raise SignoffError(f"vvp on {name} exited {rc} without its summary: {text[-600:]}")
    miss = [int(k) for k in re.findall(r"MISMATCH vector (\d+)", text)]
    vectors, errors = int(m.group(1)), int(m.group(2))
    if vectors != len(table):
        raise SignoffError(f"Icarus on {name}: {vectors} vectors run, {len(table)} expected")
    return {"netlist": name, "vectors": vectors, "errors": errors, "first_misses": miss[:8],
            "ok": errors == 0 and not miss}


# ------------------------------------------------------------------------------------ cross-checks

def agree(figure: float, independent: float, rel: float, abs_: float) -> tuple[bool, float]:
    lim = max(rel * abs(independent), abs_)
    return abs(figure - independent) <= lim, lim


def xcheck(what: str, figure: float, independent: float, rel: float, abs_: float, how: str) -> dict:
    ok, lim = agree(figure, independent, rel, abs_)
    return {"what": what, "figure": figure, "independent": independent, "limit": lim, "ok": ok, "how": how}


# ------------------------------------------------------------------------------------ one function

ROUTE_DRC = "detailedroute__route__drc_errors"
METRICS = ["finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
           "finish__design__core__area", "finish__design__die__area", "finish__timing__setup__ws"]


def measure(fn: dict, folder: Path) -> dict:
    """Figures and checks of one finished ORFS run (the folder of prepare and run_orfs)."""
    p, x = params(), params()["xcheck"]
    k = kit_files()
    P = orfs_paths(fn, folder)
    res, rep, logs = P["results"], P["reports"], P["logs"]
    chk = folder / "check"
    macros = read_lef_macros(k["cell_lef"])
    # synthesis: Yosys's statistics vs the synthesised netlist with the LEF sizes
    st = read_synth_stat(rep / "synth_stat.txt", fn["id"])
    syn_n, syn_a = cell_area(netlist_cells(res / "1_2_yosys.v", macros), macros)
    # routed block: the flow's metrics vs the DEF with the LEF sizes
    m = read_metrics(logs / "6_report.json", METRICS)
    drc = read_metrics(logs / "5_2_route.json", [ROUTE_DRC])[ROUTE_DRC]
    d = read_def(res / "6_final.def")
    fin_n, fin_a = cell_area(def_cells(d, macros), macros)
    site = p["site"]
    sw, sh = read_site(k["cell_lef"], site)
    rows = [r for r in d["rows"] if r[0] == site]
    if not rows:
        raise SignoffError(f"DEF {res / '6_final.def'}: no ROW of site {site}")
    core_def = sum(nx * ny for _, nx, ny in rows) * sw * sh
    # timing
    period = float(p["clock_period_ns"])
    spef, odb, vnet = res / "6_final.spef", res / "6_final.odb", res / "6_final.v"
    for f in (spef, odb, vnet):
        need_file(f, "routed result")
    delay, checks = {}, []
    for c in p["sta_corners"]:
        ind = parse_worst_path(run_tcl("sta", sta_tcl(fn, vnet, spef, k[f"lib_{c}"]), chk, f"sta_{c}"),
                               f"sta on {vnet.name} at {c}")
        if c == p["corner"]:
            fig = {"delay_ns": period - m["finish__timing__setup__ws"], "from": ind["from"], "to": ind["to"],
                   "source": "ORFS final metrics: clock period - finish__timing__setup__ws"}
        else:
            fig = parse_worst_path(run_tcl("openroad", odb_tcl(fn, odb, spef, k[f"lib_{c}"]), chk, f"odb_{c}"),
                                   f"openroad on {odb.name} at {c}")
            fig["source"] = f"openroad on 6_final.odb, kit {c} Liberty, the flow's SPEF"
        delay[c] = {**fig, "delay_ps": 1000.0 * fig["delay_ns"], "independent_ps": 1000.0 * ind["delay_ns"],
                    "independent_path": f"{ind['from']} -> {ind['to']}"}
        checks.append(xcheck(f"delay {c} ps", 1000.0 * fig["delay_ns"], 1000.0 * ind["delay_ns"],
                             x["delay_rel"], x["delay_abs_ps"],
                             f"sta on 6_final.v with the kit {c} Liberty and 6_final.spef"))
    a_rel, a_abs = x["area_rel"], x["area_abs_um2"]
    checks += [
        xcheck("synthesised cells", st["cells"], syn_n, 0.0, 0.0, "instances of 1_2_yosys.v (fill and decap left out)"),
        xcheck("synthesised cell area um2", st["area_um2"], syn_a, a_rel, a_abs,
               "instances of 1_2_yosys.v x kit LEF SIZE"),
        xcheck("routed cells", m["finish__design__instance__count__stdcell"], fin_n, 0.0, 0.0,
               "COMPONENTS of 6_final.def, CLASS CORE SPACER left out"),
        xcheck("routed cell area um2", m["finish__design__instance__area__stdcell"], fin_a, a_rel, a_abs,
               "COMPONENTS of 6_final.def x kit LEF SIZE, CLASS CORE SPACER left out"),
        xcheck("core area um2", m["finish__design__core__area"], core_def, a_rel, a_abs,
               f"ROWs of 6_final.def x the SIZE of SITE {site} (kit cell LEF)"),
        xcheck("die area um2", m["finish__design__die__area"], d["die_um2"], a_rel, a_abs, "DIEAREA of 6_final.def"),
    ]
    # function: the written Verilog, the synthesised and the routed netlist against the evaluator
    models = verilog_models()
    func = [icarus_check(fn, [folder / f"{fn['id']}.v"], chk, "rtl"),
            icarus_check(fn, [res / "1_2_yosys.v", *models], chk, "synth"),
            icarus_check(fn, [vnet, *models], chk, "routed")]
    drc_max = spec.limits()["drc_errors"]
    route = {"drc_errors": drc, "limit": drc_max, "ok": drc <= drc_max,
             "source": f"ORFS detailed route metrics (5_2_route.json {ROUTE_DRC})"}
    bad = [c["what"] for c in checks if not c["ok"]] + ([] if route["ok"] else ["route DRC violations"]) + [f"function of the {f['netlist']} netlist" for f in func if not f["ok"]]
    b = spec.load()["bench"]
    return {
        "function": {"expr": fn["expr"], "order": order_of(fn), "out": fn["out"]},
        "synth": {"cells": st["cells"], "area_um2": st["area_um2"], "source": "Yosys statistics (synth_stat.txt)"},
        "routed": {"cells": int(m["finish__design__instance__count__stdcell"]),
                   "area_um2": m["finish__design__instance__area__stdcell"],
                   "cell_list": sorted_counts([c for c in def_cells(d, macros) if not is_filler(macros[c])]),
                   "core_um2": m["finish__design__core__area"], "die_um2": m["finish__design__die__area"],
                   "source": "ORFS final metrics (6_report.json)"},
        "delay": delay,
        "conditions": {"input_slew_ps": b["input_slew_ps"], "load_ff": b["load_ff"],
                       "slew_thresholds": "the kit Liberty's (20-80 %)", "clock_period_ns": period,
                       "corner": p["corner"], "or_seed": p["or_seed"], "buffer_ports": p["buffer_ports"],
                       "die_um": p["die_um"], "core_um": p["core_um"]},
        "checks": checks, "icarus": func, "route": route,
        "verdict": "pass" if not bad else "fail", "failed": bad,
    }


def sorted_counts(cells: list[str]) -> dict[str, int]:
    out: dict[str, int] = {}
    for c in sorted(cells):
        out[c] = out.get(c, 0) + 1
    return out


def tool_versions() -> dict:
    out = {}
    for name, args in (("yosys", ["-V"]), ("openroad", ["-version"]), ("sta", ["-version"]), ("iverilog", ["-V"])):
        try:
            p = subprocess.run([kit.need_tool(name), *args], capture_output=True, text=True, timeout=60)
            out[name] = (p.stdout or p.stderr).strip().splitlines()[0] if (p.stdout or p.stderr).strip() else "?"
        except Exception as ex:   # a version is a note, the runs themselves fail on a missing tool
            out[name] = f"not read ({ex.__class__.__name__})"
    return out


def build_function(fid: str, build: Path, measure_only: bool = False) -> dict:
    """Prepare, run ORFS, measure and check one function; an error is a result with verdict
    error (never a zero figure). measure_only: measure the ORFS run already in the folder."""
    fn = function(fid)
    folder = (Path(build) / STEP / fid).resolve()
    t0 = time.monotonic()
    try:
        if measure_only:
            orfs = json.loads(need_file(folder / "orfs.json", "record of the ORFS run").read_text())
        else:
            if folder.exists():
                shutil.rmtree(folder)
            prepare(fn, folder)
            orfs = run_orfs(fn, folder)
            (folder / "orfs.json").write_text(json.dumps(orfs, indent=2) + "\n")
        r = measure(fn, folder)
        r["orfs"] = orfs
        if measure_only:
            r["measured_again"] = "figures read again from the ORFS run already in the folder (--measure-only)"
    except (SignoffError, mexpr.MappingError, KeyError, OSError) as ex:
        r = {"verdict": "error", "error": f"{ex.__class__.__name__}: {ex}"}
    r["seconds"] = round(time.monotonic() - t0, 1)
    r["folder"] = str(folder)
    return r


def run(fids: list[str], build: Path, measure_only: bool = False) -> dict:
    """Build the functions (side by side, spec reference.jobs) and write
    <build>/results/reference.json (entries of other functions already there are kept)."""
    stamp = runinfo.stamp()
    with ThreadPoolExecutor(max_workers=max(1, int(params()["jobs"]))) as ex:
        res = dict(zip(fids, ex.map(lambda f: build_function(f, build, measure_only), fids)))
    try:
        old = runinfo.read_result(STEP, build)
    except (FileNotFoundError, json.JSONDecodeError):
        old = {}
    funcs = dict(old.get("functions", {}))
    for f, r in res.items():
        r["run"] = stamp
        funcs[f] = r
    verdicts = [r["verdict"] for r in funcs.values()]
    data = {"functions": funcs, "tools": tool_versions(),
            "verdict": "pass" if verdicts and all(v == "pass" for v in verdicts) else
            ("error" if "error" in verdicts else "fail"), "run": stamp}
    runinfo.write_result(STEP, data, build)
    return data


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m omtile.reference", description=__doc__.split("\n")[0])
    ap.add_argument("--func", action="append", help="a function id of spec [reference] (default: all)")
    ap.add_argument("--build", type=Path, default=runinfo.BUILD)
    ap.add_argument("--measure-only", action="store_true",
                    help="read the figures again from the ORFS runs already in <build>/reference/<id>/")
    a = ap.parse_args(argv)
    fids = a.func or [f["id"] for f in functions()]
    for f in fids:
        try:
            function(f)
        except KeyError as ex:
            print(ex.args[0], file=sys.stderr)
            return 2
    data = run(fids, a.build, a.measure_only)
    for f in fids:
        r = data["functions"][f]
        if r["verdict"] == "error":
            print(f"{f}: ERROR {r['error']}")
            continue
        print(f"{f}: {r['verdict']}; synthesised {r['synth']['cells']} cells {r['synth']['area_um2']:.2f} um2; "
              f"routed {r['routed']['cells']} cells {r['routed']['area_um2']:.2f} um2, core {r['routed']['core_um2']:.1f} "
              f"um2, die {r['routed']['die_um2']:.1f} um2; delay "
              + ", ".join(f"{c} {v['delay_ps']:.1f} ps" for c, v in r["delay"].items())
              + f"; ORFS {r['orfs']['seconds']} s" + (f"; FAILED: {', '.join(r['failed'])}" if r["failed"] else ""))
    print(f"{runinfo.result_path(STEP, a.build)}: {data['verdict']}")
    return 0 if all(data["functions"][f]["verdict"] == "pass" for f in fids) else 1


# ------------------------------------------------------------------------------------ datasheet

def orfs_run(r: dict) -> str:
    o = r.get("orfs", {})
    st = o.get("run", {})
    return f"{st.get('date', '?')}, commit {st.get('commit', '?')}, {o.get('seconds', '?')} s"


def section(build: Path) -> list[str]:
    """The datasheet's section of the reference builds (markdown lines)."""
    L = ["## Reference builds on sg13g2_stdcell (R5)", ""]
    try:
        d = runinfo.read_result(STEP, build)
    except FileNotFoundError:
        return L + ["Not run in this build (`make reference`).", ""]
    p, b = params(), spec.load()["bench"]
    L += ["Each function of spec [reference], written as a Verilog assign from the mapping flow's parse of the same "
          "expression, synthesised by Yosys and placed and routed by OpenROAD-flow-scripts (platform "
          f"{p['platform']}, with the kit's technology LEF, cell LEF, {p['corner']} Liberty and GDS; OR_SEED "
          f"{p['or_seed']}; {'port buffers' if p['buffer_ports'] else 'no port buffers'}). Die "
          f"{p['die_um'][2] - p['die_um'][0]:g} x {p['die_um'][3] - p['die_um'][1]:g} um, core box "
          f"{p['core_um'][2] - p['core_um'][0]:g} x {p['core_um'][3] - p['core_um'][1]:g} um: set by the kit's power "
          "grid (it needs a core of about 54 um a side), not by the function, whose own figure is its cell area "
          "(fill and decap cells not counted). Delay: the worst input-to-output path, "
          f"{b['input_slew_ps']} ps input slew (20-80 %), {b['load_ff']} fF on the output, the flow's SPEF. "
          "Figures are a report; each is cross-checked against an independent route (cell lists of the "
          "netlists and DEF with the kit LEF's SIZE lines, DEF rows and die, OpenSTA re-run on the routed "
          "Verilog) and the written, synthesised and routed netlists are simulated in Icarus on all 2^n vectors "
          "against the mapping's evaluator, and the detailed router's DRC violations are held at the spec's "
          "limit: a gate. The typ delay is the flow's (clock period minus its worst setup "
          "slack), the slow delay openroad's on the flow's final database with the kit's slow Liberty; the path is "
          "as sta names it.", "",
          f"Tools: {'; '.join(f'{k} {v}' for k, v in d.get('tools', {}).items())}.", "",
          "| function | synthesised cells / um2 | routed cells / um2 | cells | core um2 | die um2 | "
          + " | ".join(f"delay {c} ps" for c in p["sta_corners"]) + " | worst path | checks | run |",
          "|---|---|---|---|---|---|" + "---|" * len(p["sta_corners"]) + "---|---|---|"]
    for f, r in d.get("functions", {}).items():
        run = r.get("run", {})
        rs = runinfo.text(run)
        if r.get("verdict") == "error":
            L.append(f"| {f} | error: {r.get('error', '?')} |" + " |" * (6 + len(p["sta_corners"])) + f" {rs} |")
            continue
        dl = [r["delay"].get(c) for c in p["sta_corners"]]
        path = "; ".join(f"{c} {v['from']} -> {v['to']}" for c, v in zip(p["sta_corners"], dl) if v)
        cl = ", ".join(f"{n} {c}" for c, n in r["routed"]["cell_list"].items())
        ok = sum(c["ok"] for c in r["checks"]) + sum(i["ok"] for i in r["icarus"]) + r["route"]["ok"]
        n = len(r["checks"]) + len(r["icarus"]) + 1
        L.append(f"| {f} | {r['synth']['cells']} / {r['synth']['area_um2']:.2f} | {r['routed']['cells']} / "
                 f"{r['routed']['area_um2']:.2f} | {cl} | {r['routed']['core_um2']:.1f} | {r['routed']['die_um2']:.1f} | "
                 + " | ".join(f"{v['delay_ps']:.1f}" if v else "not run" for v in dl)
                 + f" | {path} | {ok} of {n} pass (route DRC violations {r['route']['drc_errors']:g}) | {rs}; ORFS run {orfs_run(r)} |")
    L.append("")
    for f, r in d.get("functions", {}).items():
        if r.get("verdict") == "fail":
            L.append(f"- {f}: FAILED: {', '.join(r['failed'])}")
    L += ["The array macros of the same functions, beside these figures: the next section.", ""]
    return L


if __name__ == "__main__":
    sys.exit(main())
