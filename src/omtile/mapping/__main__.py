"""python -m omtile.mapping: map an expression or a PLA (see omtile.mapping), or run the array
function check on one emitted file (--check-vias / --check-bits / --check-verilog FILE, with the
same --expr/--pla and --order): exit 0 on a pass, 1 on a failed check, 2 on a bad input, with a
one-line error on stderr."""
from __future__ import annotations

import argparse
import sys
import tempfile
from pathlib import Path

from . import Arch, MappingError, arraycheck, readers, write
from . import expr as exprmod
from . import _problems_error, map_functions


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m omtile.mapping", description=__doc__)
    src = ap.add_mutually_exclusive_group()
    src.add_argument("--expr", help="Boolean expression: variables, ~ ! & | ^, parentheses, ?:, 0, 1")
    src.add_argument("--pla", help="espresso PLA file (.i .o .ilb .ob, rows, .e)")
    ap.add_argument("--order", help="variable order, comma-separated, first variable at the root")
    ap.add_argument("--out", help="output folder")
    ap.add_argument("--name", help="name of the files and the netlist's module (default f, or the PLA's stem)")
    chk = ap.add_mutually_exclusive_group()
    chk.add_argument("--check-vias", metavar="FILE", help="array function check of a via map")
    chk.add_argument("--check-bits", metavar="FILE", help="array function check of a bit-stream")
    chk.add_argument("--check-verilog", metavar="FILE", help="array function check of an emitted netlist")
    a = ap.parse_args(argv)
    try:
        if a.expr is None and a.pla is None:
            raise MappingError("give --expr or --pla (make map EXPR=... or PLA=...)")
        order = None
        if a.order is not None:
            order = [x.strip() for x in a.order.split(",")]
            if any(not x for x in order):
                raise MappingError(f"variable order {a.order!r} has an empty name")
        arch = Arch()
        if a.expr is not None:
            if a.expr.strip() == "":
                raise MappingError("empty expression")
            funcs, order = exprmod.from_expr(a.expr, order, arch.max_inputs, a.name or "f")
        else:
            funcs, order = exprmod.read_pla(Path(a.pla), order, arch.max_inputs)
        check = a.check_vias or a.check_bits or a.check_verilog
        if check:
            return _check(Path(check), a, funcs, order, arch)
        if not a.out:
            raise MappingError("no output folder (--out DIR, make map OUT=DIR)")
        name = a.name or ("f" if a.expr is not None else Path(a.pla).stem)
        m = map_functions(funcs, order, name, arch)     # the functions parsed above, once
    except MappingError as ex:
        print(f"omtile.mapping: error: {_one_line(ex)}", file=sys.stderr)
        return 2 if _is_input_error(ex) else 1
    try:
        s = write(m, Path(a.out))
    except MappingError as ex:
        print(f"omtile.mapping: error: {_one_line(ex)}", file=sys.stderr)
        return 1
    print(f"{s['name']}: inputs {','.join(s['inputs'])}; outputs {','.join(s['outputs'])}; nodes {s['nodes']} "
          f"(without complement edges {s['nodes_plain']}); MSBT {s['msbt_vertices']} vertices, most nodes in one "
          f"{s['msbt_max_nodes']}; array {s['rows']} rows x {s['columns']} columns, {s['plbs']} PLBs "
          f"({s['buffers']} buffers); {s['config_points']['per_plb']} points per PLB, {s['config_points']['vias']} set; "
          f"checks {', '.join(f'{k} {v}' for k, v in s['checks'].items())}; files in {a.out}")
    return 0


def _check(path: Path, a, funcs, order, arch) -> int:
    with tempfile.TemporaryDirectory(prefix="omtile-mapcheck-") as td:
        wd = Path(td)
        try:
            if a.check_verilog:
                top = re_module(path)
                probs = arraycheck.run(path, top, funcs, order, None, wd)
            else:
                h, pts = (readers.read_vias if a.check_vias else readers.read_bits)(path, arch)
                if list(h["outputs"]) != [f.name for f in funcs]:
                    raise readers.ReadError(f"the file's outputs {list(h['outputs'])} are not the functions' "
                                            f"{[f.name for f in funcs]} (--name)")
                top = f"{h['name']}_readback"
                nl = wd / f"{top}.v"
                nl.write_text(readers.points_netlist(h, pts, arch, top))
                probs = arraycheck.run(nl, top, funcs, order, h["inputs"], wd)
        except (readers.ReadError, arraycheck.ArrayCheckError, OSError) as ex:
            print(f"omtile.mapping: error: array function check could not run: {_one_line(ex)}", file=sys.stderr)
            return 1
    if probs:
        print(f"omtile.mapping: error: {_problems_error(f'array function check ({path.name})', probs)}",
              file=sys.stderr)
        return 1
    print(f"array function check ({path.name}): pass, {1 << len(order)} vectors")
    return 0


def re_module(path: Path) -> str:
    import re
    m = re.search(r"^module\s+([A-Za-z_][A-Za-z0-9_]*)", path.read_text(), re.M)
    if not m:
        raise readers.ReadError(f"{path}: no module")
    return m.group(1)


def _one_line(ex: Exception) -> str:
    """The error on one line (a tool's multi-line message joined, cut at 400 characters)."""
    t = " ".join(str(ex).split()) if str(ex) else ex.__class__.__name__
    return t if len(t) <= 400 else t[:397] + "..."


_CHECKS = ("mapping check", "placement check", "array function check")


def _is_input_error(ex: MappingError) -> bool:
    return not str(ex).startswith(_CHECKS)


if __name__ == "__main__":
    sys.exit(main())
