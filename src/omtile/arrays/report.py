"""The functions of spec [reference] built as via-programmed array macros (R4, R5), side by side
with their Yosys/OpenROAD reference builds: `make arrays` (python -m omtile.arrays.report).

For each function of spec [reference] (parity5, parity8) the array command of arrays.via_array
runs in full into <build>/arrays/<id>/ (map, draw, kit DRC and LVS, klayout-pex and ngspice
against Icarus, the macro's views); a summary of every result (no per-vector rows: those stay in
<build>/arrays/<id>/<id>_array.json) goes to <build>/results/arrays.json with the run stamp, and
the datasheet's section of the arrays reads it beside <build>/results/reference.json (make
reference). Exit 0 when every array passes, 1 when one fails, 2 when one cannot run.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .. import runinfo, spec

STEP = "arrays"


def functions() -> list[dict]:
    return list(spec.load()["reference"]["functions"])


def summary(res: dict) -> dict:
    """The array result without its per-vector rows."""
    out = {k: v for k, v in res.items() if k != "sim"}
    if "sim" in res:
        out["sim"] = {k: v for k, v in res["sim"].items() if k not in ("corners", "rows")}
        out["sim"]["agree"] = {c: [sum(1 for x in rows if x["agree"]), len(rows)]
                               for c, rows in res["sim"].get("corners", {}).items()}
    return out


def run(fids: list[str], build: Path) -> dict:
    from ..mapping import MappingError
    from ..signoff.kit import SignoffError
    from . import via_array

    data = {"arrays": {}}
    for f in functions():
        if f["id"] not in fids:
            continue
        t0 = time.monotonic()
        out = (Path(build) / "arrays" / f["id"]).resolve()
        try:
            r = summary(via_array.run(f["expr"], f["order"], f["id"], out, simulate=True))
        except (via_array.ArrayError, SignoffError, MappingError, OSError) as ex:
            r = {"verdict": "error", "error": " ".join(str(ex).split())[:400]}
        r["wall_s"] = round(time.monotonic() - t0, 1)
        r["run"] = runinfo.stamp()
        data["arrays"][f["id"]] = r
    vs = [r["verdict"] for r in data["arrays"].values()]
    data["verdict"] = "error" if "error" in vs else ("fail" if "fail" in vs else "pass")
    runinfo.write_result(STEP, data, build)
    return data


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m omtile.arrays.report", description=__doc__.split("\n")[0])
    ap.add_argument("--func", action="append", help="a function id of spec [reference] (default: all)")
    ap.add_argument("--build", type=Path, default=runinfo.BUILD)
    a = ap.parse_args(argv)
    known = [f["id"] for f in functions()]
    fids = a.func or known
    bad = [f for f in fids if f not in known]
    if bad:
        print(f"arrays: not a function of spec [reference]: {', '.join(bad)}", file=sys.stderr)
        return 2
    data = run(fids, a.build)
    for f in fids:
        r = data["arrays"][f]
        if r["verdict"] == "error":
            print(f"{f}: cannot run: {r['error']}")
            continue
        lo = r["layout"]
        print(f"{f}: {r['verdict']}; {lo['rows']} x {lo['cols']} PLBs, {lo['width_um']:g} x {lo['height_um']:g} um; "
              f"DRC {r['drc']['verdict']}, LVS {r['lvs']['verdict']}"
              + (f"; re-simulation {r['sim']['verdict']}" if "sim" in r else "") + f"; {r['wall_s']} s"
              + (f"; {'; '.join(r['causes'])[:600]}" if r.get("causes") else ""))
    print(f"{runinfo.result_path(STEP, a.build)}: {data['verdict']}")
    return {"pass": 0, "fail": 1}.get(data["verdict"], 2)


# ------------------------------------------------------------------------------------ datasheet

def _run_text(st: dict) -> str:
    return f"`{st.get('command', '?')}`, {st.get('date', '?')}, commit {st.get('commit', '?')}"


def section(build: Path) -> list[str]:
    """The datasheet's section of the array macros (markdown lines)."""
    L = ["## Via-programmed array macros (R4, R5)", ""]
    try:
        d = runinfo.read_result(STEP, build)
    except FileNotFoundError:
        return L + ["Not run in this build (`make arrays`).", ""]
    try:
        ref = runinfo.read_result("reference", build)["functions"]
    except FileNotFoundError:
        ref = {}
    L += ["Each function of spec [reference] mapped, drawn from its via map out of the signed-off leaves and signed "
          "off by `make arrays` (arrays.via_array for each; design note docs/array.md). Area: the macro's "
          "bounding box (pin column, edge cells, drivers, PLBs). Beside it the same function built by Yosys and "
          "OpenROAD on sg13g2_stdcell (make reference): its routed cell area and its worst path at typ.", "",
          "| array | PLBs | drivers | size um | area um2 | reference cells um2 | area / reference | DRC | LVS | run |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for f, r in d.get("arrays", {}).items():
        rs = _run_text(r.get("run", {}))
        if r.get("verdict") == "error":
            L.append(f"| {f} | cannot run: {r.get('error', '?')} |" + " |" * 8 + f" {rs} |")
            continue
        lo = r["layout"]
        area = lo["width_um"] * lo["height_um"]
        drivers = sum(len(rp["pairs"]) for rp in lo["row_plans"])
        rf = ref.get(f, {}).get("routed", {})
        ra = rf.get("area_um2")
        L.append(f"| {f} | {lo['rows'] * lo['cols']} | {drivers} | {lo['width_um']:.2f} x {lo['height_um']:.2f} | "
                 f"{area:.1f} | {f'{ra:.2f}' if ra else 'not run'} | {f'{area / ra:.1f}' if ra else '-'} | "
                 f"{r['drc']['verdict']} ({r['drc']['violations']}) | {r['lvs']['verdict']} | {rs} |")
    L.append("")
    return L


if __name__ == "__main__":
    sys.exit(main())
