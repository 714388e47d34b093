"""Benchmark of the mapping flow (printed, not gated): wall time, ROBDD nodes and placed PLBs for
the 5- and 8-bit parity checkers and each output bit of DES S-box 8, each under two variable
orders. Every run is the whole flow (map, the checks, the files written into
<build>/mapping/<case>/). Writes <build>/results/mapping.json (with its run stamp), which the
datasheet's mapping section reads.

    python -m omtile.mapping.bench [--build DIR]
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .. import runinfo, spec
from . import Arch, map_functions, write
from . import expr as exprmod

SBOX = spec.ROOT / "tests" / "fixtures" / "des_sbox8.pla"


def cases() -> list[dict]:
    out = []
    for n in (5, 8):
        xs = [f"x{k}" for k in range(n)]
        e = "^".join(xs)
        out.append({"id": f"parity{n}", "order_name": "x0 first", "expr": e, "order": xs})
        out.append({"id": f"parity{n}", "order_name": "reversed", "expr": e, "order": xs[::-1]})
    orders = {"b1..b6": ["b1", "b2", "b3", "b4", "b5", "b6"], "row bits last": ["b2", "b3", "b4", "b5", "b1", "b6"]}
    for bit in ("y1", "y2", "y3", "y4"):
        for oname, o in orders.items():
            out.append({"id": f"sbox8_{bit}", "order_name": oname, "pla": SBOX, "output": bit, "order": o})
    return out


def run_case(c: dict, build: Path) -> dict:
    arch = Arch()
    t0 = time.perf_counter()
    if "expr" in c:
        funcs, order = exprmod.from_expr(c["expr"], c["order"], arch.max_inputs, c["id"])
    else:
        funcs, order = exprmod.read_pla(c["pla"], c["order"], arch.max_inputs)
        funcs = [f for f in funcs if f.name == c["output"]]
        funcs[0].name = c["id"]
    m = map_functions(funcs, order, c["id"], arch)
    tag = "r" if c["order_name"] in ("reversed", "row bits last") else "a"
    s = write(m, build / "mapping" / f"{c['id']}_{tag}")
    wall = time.perf_counter() - t0
    return {"case": c["id"], "order_name": c["order_name"], "order": order, "inputs": len(order),
            "nodes": s["nodes"], "nodes_plain": s["nodes_plain"], "rows": s["rows"], "columns": s["columns"],
            "plbs": s["plbs"], "buffers": s["buffers"], "bits": s["config_points"]["total"],
            "map_s": s["map_seconds"], "wall_s": round(wall, 3)}


def table_md(rows: list[dict]) -> str:
    L = ["| case | order | nodes | nodes without complement edges | rows x columns | PLBs (buffers) | wall time s |",
         "|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['case']} | {','.join(r['order'])} | {r['nodes']} | {r['nodes_plain']} | {r['rows']} x {r['columns']} | "
                 f"{r['plbs']} ({r['buffers']}) | {r['wall_s']:.3f} |")
    return "\n".join(L)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m omtile.mapping.bench")
    ap.add_argument("--build", type=Path, default=runinfo.BUILD)
    a = ap.parse_args(argv)
    rows = []
    try:
        for c in cases():
            rows.append(run_case(c, a.build))
    except (exprmod.MappingError, OSError) as ex:
        print(f"omtile.mapping.bench: error: {ex}", file=sys.stderr)
        return 1
    arch = Arch()
    data = {"verdict": "report", "rows": rows, "bits_per_plb": arch.bits_per_plb,
            "doc_bits_per_plb": arch.t.get("doc_bits_per_plb"), "table_md": table_md(rows)}
    p = runinfo.write_result("mapping", data, a.build)
    print("mapping benchmark (not gated):")
    print(data["table_md"])
    print(f"written {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
