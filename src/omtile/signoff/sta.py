"""The `sta` gate: OpenSTA reads every committed Liberty of a cell without a warning, and finds a
path on every arc that the cell's spec table names.

For each Liberty file cells/<cell>/*.lib (and each corner of the spec, whose file must exist)
one OpenSTA run (`sta`, on PATH):

* read_liberty of the kit's sg13g2_stdcell Liberty of the same corner, then of the cell's file;
* read_verilog of a one-instance top (every signal port of the cell tied to a top port of the
  same name), link_design;
* for each (input, output) pair of the cell table's `arcs` and each input edge:
  report_checks -unconstrained -rise_from/-fall_from the input port -to the output port;
* a marker line printed last.

The gate fails on any line of OpenSTA's output that holds "warning" or "error" (OpenSTA names the
file and line of a Liberty fault), on a non-zero exit, on a missing marker, on a missing file, on a
report that is neither a path to the named output nor "No paths found", and on "No paths found" for
an arc that the cell table names.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import spec
from .kit import SignoffError, kit_liberty, need_tool, run, tool_timeout

DONE = "omtile-sta-done"
ARC_MARK = "omtile-arc"
_ALARM = re.compile(r"\b(warn|warning|warnings|error|errors)\b", re.I)


# ------------------------------------------------------------------------------ inputs

def expected_arcs(cell: dict) -> list[tuple[str, str]]:
    """The (input, output) pairs of the cell table's arcs (tables with related and out, the
    format the characterisation reads; several arcs of one pair with different `when` count
    once). A cell table without arcs cannot be checked: that is an error, not a pass."""
    raw = cell.get("arcs")
    if not raw:
        raise SignoffError(f"cell table of {cell.get('name')} has no 'arcs' list")
    out = []
    for a in raw:
        pair = (a.get("related"), a.get("out")) if isinstance(a, dict) else None
        if pair is None or not all(isinstance(p, str) and p for p in pair):
            raise SignoffError(f"cell table of {cell.get('name')}: arc entry {a!r} is not a table with related and out")
        d = cell["directions"]
        if d.get(pair[0]) != "input" or d.get(pair[1]) != "output":
            raise SignoffError(f"cell table of {cell['name']}: arc {pair[0]} -> {pair[1]} is not input -> output")
        if pair not in out:
            out.append(pair)
    return out


def signal_ports(cell: dict) -> list[str]:
    """The cell's ports that carry logic (inputs and outputs; supplies are inout)."""
    return spec.signal_ports(cell)


def corner_of(lib: Path, cell_name: str) -> str:
    """The spec corner of a committed Liberty file <cell>_<liberty>.lib."""
    for name, c in spec.corners().items():
        if lib.name == f"{cell_name}_{c['liberty']}.lib":
            return name
    raise SignoffError(f"{lib}: no spec corner has this Liberty name "
                       f"(expected {cell_name}_<liberty>.lib with a corner's liberty)")


def cell_libraries(cell: dict, cell_dir: Path) -> tuple[list[Path], list[str]]:
    """Every committed *.lib of the cell plus each spec corner's file; (existing, problems)."""
    found = sorted(cell_dir.glob("*.lib"))
    problems = []
    for c in spec.corners().values():
        p = cell_dir / f"{cell['name']}_{c['liberty']}.lib"
        if p not in found:
            problems.append(f"committed Liberty missing: {p}")
    return found, problems


# ------------------------------------------------------------------------------ the run

def top_verilog(cell: dict, top: str) -> str:
    ports = signal_ports(cell)
    d = cell["directions"]
    lines = [f"// one instance of {cell['name']}, every signal port tied to a top port of the same name",
             f"module {top} ({', '.join(ports)});"]
    for p in ports:
        lines.append(f"  {d[p]} {p};")
    conn = ", ".join(f".{p}({p})" for p in ports)
    lines += [f"  {cell['name']} u1 ({conn});", "endmodule", ""]
    return "\n".join(lines)


def tcl_script(libs: list[Path], verilog: Path | None, top: str | None,
               arcs: list[tuple[str, str]]) -> str:
    lines = [f"read_liberty {{{p.resolve()}}}" for p in libs]
    if verilog is not None:
        lines += [f"read_verilog {{{verilog.resolve()}}}", f"link_design {top}"]
        for a, o in arcs:
            for edge in ("rise", "fall"):
                lines.append(f'puts "{ARC_MARK} {a} {o} {edge}"')
                lines.append(f"report_checks -unconstrained -{edge}_from [get_ports {{{a}}}] "
                             f"-to [get_ports {{{o}}}] -digits 4")
    lines.append(f'puts "{DONE}"')
    return "\n".join(lines) + "\n"


def run_sta(script: str, run_dir: Path, name: str) -> tuple[int, str]:
    """One OpenSTA run in batch mode; (exit code, stdout + stderr)."""
    need_tool("sta")
    run_dir.mkdir(parents=True, exist_ok=True)
    f = run_dir / f"{name}.tcl"
    f.write_text(script)
    log = run_dir / f"{name}.log"
    code, _ = run(["sta", "-no_init", "-no_splash", "-exit", f.name], cwd=run_dir, log=log,
                  timeout=tool_timeout("sta_s"))
    return code, log.read_text(errors="replace")


def judge(code: int, text: str, arcs: list[tuple[str, str]], what: str) -> dict:
    """Problems in one OpenSTA log: alarms (warning/error lines), exit code, marker, arcs."""
    problems, missing_arcs, found_arcs = [], [], []
    out, _, err = text.partition("\n--- stderr ---\n")
    lines = out.splitlines()
    for ln in lines + err.splitlines():
        if _ALARM.search(ln):
            problems.append(f"{what}: OpenSTA: {ln.strip()}")
    for ln in err.splitlines():
        if ln.strip() and not _ALARM.search(ln):
            problems.append(f"{what}: OpenSTA wrote to stderr: {ln.strip()}")
    if code != 0:
        problems.append(f"{what}: OpenSTA exit code {code}")
    tail = [ln.strip() for ln in lines if ln.strip()][-1:]
    if tail != [DONE]:
        problems.append(f"{what}: OpenSTA did not reach the end of its script (last line is not '{DONE}')")
    # the arc sections: from one marker to the next (or to the done marker)
    sections: dict[tuple, list[str]] = {}
    cur = None
    for ln in lines:
        s = ln.strip()
        if s.startswith(ARC_MARK + " "):
            t = s.split()
            cur = (t[1], t[2], t[3])
            sections[cur] = []
        elif s == DONE:
            cur = None
        elif cur is not None:
            sections[cur].append(s)
    for a, o in arcs:
        for edge in ("rise", "fall"):
            sec = sections.get((a, o, edge))
            if sec is None:
                problems.append(f"{what}: no report for arc {a} -> {o} ({edge} at {a})")
                continue
            body = [s for s in sec if s]
            if body == ["No paths found."]:
                missing_arcs.append({"from": a, "to": o, "edge": edge})
                problems.append(f"{what}: No paths found from {a} ({edge}) to {o}: the arc is missing")
                continue
            start = any(re.match(rf"^Startpoint:\s+{re.escape(a)}\s+\(input port", s) for s in body)
            end = any(re.match(rf"^Endpoint:\s+{re.escape(o)}\s+\(output port", s) for s in body)
            arr = any(s.endswith("data arrival time") for s in body)
            if not (start and end and arr):
                problems.append(f"{what}: unreadable report for arc {a} -> {o} ({edge}): {body[:3]}")
            else:
                found_arcs.append({"from": a, "to": o, "edge": edge})
    return {"problems": problems, "missing_arcs": missing_arcs, "found_arcs": found_arcs}


def check_library(lib: Path, cell: dict, run_dir: Path) -> dict:
    """One committed Liberty: read beside the kit Liberty of its corner, then the arc check."""
    name = lib.stem
    if not lib.exists():
        return {"file": str(lib), "verdict": "fail", "problems": [f"Liberty missing: {lib}"]}
    corner = corner_of(lib, cell["name"])
    kit = kit_liberty(corner)
    arcs = expected_arcs(cell)
    top = f"{cell['name']}_sta_top"
    v = run_dir / f"{name}_top.v"
    run_dir.mkdir(parents=True, exist_ok=True)
    v.write_text(top_verilog(cell, top))
    code, text = run_sta(tcl_script([kit, lib], v, top, arcs), run_dir, name)
    j = judge(code, text, arcs, str(lib))
    return {"file": str(lib), "corner": corner, "kit_liberty": str(kit),
            "verdict": "pass" if not j["problems"] else "fail", **j}


def check_cell(cell: dict, cell_dir: Path, run_dir: Path) -> dict:
    """The gate over one cell: every committed Liberty, every spec corner's file present."""
    libs, problems = cell_libraries(cell, cell_dir)
    per = {}
    for lib in libs:
        try:
            per[lib.name] = check_library(lib, cell, run_dir)
        except SignoffError as ex:
            per[lib.name] = {"file": str(lib), "verdict": "fail", "problems": [str(ex)]}
        problems += per[lib.name]["problems"]
    if not libs:
        problems.append(f"no committed Liberty in {cell_dir}")
    missing = sorted({(m["from"], m["to"]) for r in per.values() for m in r.get("missing_arcs", [])})
    return {"verdict": "pass" if not problems else "fail", "cell": cell["name"],
            "libraries": per, "problems": problems,
            "missing_arcs": [{"from": a, "to": o} for a, o in missing]}
