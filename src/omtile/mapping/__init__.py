"""The mapping flow (requirement R3): a Boolean expression (or an espresso PLA) and a variable
order -> ROBDD with complement edges -> MSBT -> placement -> via map, bit-stream and structural
Verilog, each checked before anything is written ("DPA Resistant Logic Arrays for Security
Applications", sections 3.2-3.8).

    python -m omtile.mapping --expr '(X1|X2)&~X3' --order X1,X2,X3 --out DIR [--name NAME]
    python -m omtile.mapping --pla FILE [--order ...] --out DIR
    make map EXPR='...' ORDER=a,b,c OUT=DIR        (or PLA=FILE)

Python API: `map_expr(text, order, name)` / `map_pla(path, order)` return a Mapping (nothing
written); `write(mapping, out)` runs the array function checks and writes the files.

Checks before writing (each failure is a MappingError, one line, and no file is written):
the mapping check against dd (omtile.mapping.oracle), the placement check (omtile.mapping.place),
and the array function check in Icarus (omtile.mapping.arraycheck) of the emitted netlist and of
the netlists that the independent readers (omtile.mapping.readers) make of the via map and of
the bit-stream.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from .. import runinfo
from . import arraycheck, bdd as bddmod, emit, expr as exprmod, oracle, place as placemod, readers
from .arch import Arch
from .expr import Function, MappingError


@dataclass
class Mapping:
    name: str
    order: list[str]
    funcs: list[Function]
    bdd: bddmod.Robdd
    plain: bddmod.Robdd
    placement: placemod.Placement
    arch: Arch
    oracle_figures: dict
    seconds: float

    def summary(self) -> dict:
        pl, a = self.placement, self.arch
        used = sum(len(p.points) for p in pl.grid.values())
        return {
            "name": self.name,
            "inputs": self.order,
            "outputs": [f.name for f in self.funcs],
            "sources": {f.name: f.source for f in self.funcs},
            "nodes_plain": self.plain.count(),
            "nodes": self.bdd.count(),
            "dd": self.oracle_figures,
            "msbt_vertices": len(pl.vertices),
            "msbt_max_nodes": pl.msbt_max_nodes,
            "columns": pl.cols,
            "rows": pl.rows,
            "plbs": pl.plbs,
            "buffers": pl.buffers,
            "node_plbs": pl.plbs - pl.buffers,
            "output_columns": {o: rc[1] for o, rc in pl.outputs.items()},
            "config_points": {"per_plb": a.bits_per_plb, "total": pl.rows * pl.cols * a.bits_per_plb,
                              "vias": used, "bits_set": used},
            "map_seconds": round(self.seconds, 4),
        }


def _problems_error(what: str, problems: list[str]) -> MappingError:
    more = f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""
    return MappingError(f"{what}: {problems[0]}{more}")


def map_functions(funcs: list[Function], order: list[str], name: str, arch: Arch | None = None) -> Mapping:
    a = arch or Arch()
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) or exprmod.port_name_problem(name):
        raise MappingError(f"name {name!r} cannot name the netlist's module and output")
    if len(funcs) > a.max_outputs:
        raise MappingError(f"{len(funcs)} outputs; the array serves at most {a.max_outputs}")
    t0 = time.perf_counter()
    tables = {f.name: f.table(order) for f in funcs}
    g = bddmod.build(tables, order, complement=True)
    plain = bddmod.build(tables, order, complement=False)
    pl = placemod.place(g, a)
    secs = time.perf_counter() - t0
    problems, figs = oracle.check(g, plain, funcs, order)
    if problems:
        raise _problems_error("mapping check", problems)
    problems = placemod.check(g, pl, a)
    if problems:
        raise _problems_error("placement check", problems)
    return Mapping(name, order, funcs, g, plain, pl, a, figs, secs)


def map_expr(text: str, order: list[str] | None, name: str = "f") -> Mapping:
    a = Arch()
    funcs, order = exprmod.from_expr(text, order, a.max_inputs, name)
    return map_functions(funcs, order, name, a)


def map_pla(path: Path, order: list[str] | None = None, name: str | None = None) -> Mapping:
    a = Arch()
    funcs, order = exprmod.read_pla(Path(path), order, a.max_inputs)
    return map_functions(funcs, order, name or Path(path).stem, a)


def texts(m: Mapping) -> dict[str, str]:
    """The emitted files (no summary)."""
    return {f"{m.name}.vias": emit.via_map(m.name, m.placement, m.arch, m.order),
            f"{m.name}.bits": emit.bit_stream(m.name, m.placement, m.arch, m.order),
            f"{m.name}.v": emit.verilog(m.name, m.placement, m.arch, m.order)}


def check_files(folder: Path, m: Mapping, workdir: Path) -> dict[str, str]:
    """The array function check on the emitted netlist and on the readers' netlists of the via
    map and the bit-stream; raises MappingError naming the first failing vector."""
    verdicts = {}
    workdir.mkdir(parents=True, exist_ok=True)
    jobs = [("netlist", folder / f"{m.name}.v", m.name, None)]
    for kind, reader in (("vias", readers.read_vias), ("bits", readers.read_bits)):
        h, pts = reader(folder / f"{m.name}.{kind}", m.arch)
        top = f"{m.name}_{kind}_readback"
        f = workdir / f"{top}.v"
        f.write_text(readers.points_netlist(h, pts, m.arch, top))
        jobs.append((kind, f, top, h["inputs"]))
    for kind, f, top, ins in jobs:
        probs = arraycheck.run(f, top, m.funcs, m.order, ins, workdir / kind)
        if probs:
            raise _problems_error(f"array function check ({kind})", probs)
        verdicts[kind] = "pass"
    return verdicts


def write(m: Mapping, out: Path) -> dict:
    """Check the emitted files in a scratch folder, then write them and <name>.json into out,
    each whole (written beside and renamed); nothing is written when a check fails."""
    out = Path(out)
    if out.exists() and not out.is_dir():
        raise MappingError(f"output folder {out} is a file")
    scratch = Path(tempfile.mkdtemp(prefix="omtile-map-"))
    try:
        files = texts(m)
        for fn, t in files.items():
            (scratch / fn).write_text(t)
        t0 = time.perf_counter()
        try:
            verdicts = check_files(scratch, m, scratch / "sim")
        except (readers.ReadError, arraycheck.ArrayCheckError) as ex:
            raise MappingError(str(ex).splitlines()[0]) from None
        summary = m.summary()
        summary["checks"] = {"mapping (dd)": "pass", "placement": "pass",
                             **{f"array function ({k}, {1 << len(m.order)} vectors)": v for k, v in verdicts.items()}}
        summary["check_seconds"] = round(time.perf_counter() - t0, 3)
        summary["files"] = sorted(files) + [f"{m.name}.json"]
        summary["run"] = runinfo.stamp()
        files[f"{m.name}.json"] = json.dumps(summary, indent=2, sort_keys=True) + "\n"
        out.mkdir(parents=True, exist_ok=True)
        for fn, t in files.items():
            part = out / f".{fn}.part"
            part.write_text(t)
            os.replace(part, out / fn)
        return summary
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
