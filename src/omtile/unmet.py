"""The list of unmet figures (docs/unmet.toml), printed by `make unmet` and last by CI.

Besides the rows of the file, the printer reads the newest build results and prints every
figure that the run found unmet; a finding without its row in the file is flagged, since the
file must hold every figure not yet met. The results are per cell (build/results/<cell>/<step>.json,
every cell of the spec's table unless the run named cells). The printer fails (UnmetError,
exit 1) when the build holds no results, when a cell's step result is missing or unreadable, or
when a result has no verdict: a list printed from a partial run would hide what that run did
not check.
"""
from __future__ import annotations

import json
import sys
import tomllib
from pathlib import Path

from . import runinfo
from . import spec
from .spec import ROOT

FILE = ROOT / "docs" / "unmet.toml"
VERDICTS = ("pass", "fail", "error", "n/a", "report")   # "report": the chain report ran


class UnmetError(RuntimeError):
    """The list cannot be printed in full: the run's results are missing or unreadable."""


def steps() -> list[str]:
    """The steps whose results the printer reads: every step of the flow."""
    from .flow import STEPS
    return list(STEPS)


def cells() -> list[str]:
    """The cells whose results the printer reads: every cell of the spec's table."""
    from .flow import cell_names
    return cell_names()


def rows(path: Path | None = None) -> list[dict]:
    p = path or FILE
    with open(p, "rb") as f:
        data = tomllib.load(f)
    out = data.get("row", [])
    ids = [r.get("id") for r in out]
    for r in out:
        for k in ("id", "what", "reason"):
            if not str(r.get(k, "")).strip():
                raise ValueError(f"row {r} of {p} lacks '{k}'")
    if len(set(ids)) != len(ids):
        raise ValueError(f"duplicate row ids in {p}")
    return out


def _read_result(f: Path, what: str) -> dict:
    """One step's result; missing, unreadable or without a verdict raises UnmetError naming it."""
    if not f.is_file():
        raise UnmetError(f"result of {what} missing: {f}")
    try:
        d = json.loads(f.read_text())
    except json.JSONDecodeError as ex:
        raise UnmetError(f"result of {what} unreadable ({ex}): {f}") from ex
    if not isinstance(d, dict) or d.get("verdict") not in VERDICTS:
        raise UnmetError(f"result of {what} has no verdict ({VERDICTS}): {f}")
    return d


def findings(build: Path | None = None, cell_list: list[str] | None = None) -> list[dict]:
    """Unmet figures found in the newest results (build/results/<cell>/<step>.json): (id, text).
    Every step of every cell (of cell_list, default the spec's table) must have its result."""
    b = build or runinfo.BUILD
    res = b / "results"
    if not res.is_dir():
        raise UnmetError(f"no results in {res}: run the flow first (make)")
    from .flow import TILE, TILE_STEPS
    want = [(cell, s, f"step {s} of cell {cell}") for cell in cell_list or cells() for s in steps()]
    if cell_list is None:                     # a run of the whole table: its tile steps too
        want += [(TILE, s, f"tile step {s}") for s in TILE_STEPS]
    data = {(cell, s): _read_result(res / cell / f"{s}.json", what) for cell, s, what in want}
    out = []
    for (cell, s), d in data.items():
        if s != "balance":
            continue
        for r in d.get("pairs", []):
            if not r.get("ok"):
                a, c = r["pair"]
                out.append({"id": f"balance-{cell}-{a}-{c}",
                            "text": f"{cell}: C({a}) {r['c_ff'][0]:.4f} fF vs C({c}) {r['c_ff'][1]:.4f} fF: "
                                    f"mismatch {100 * r['mismatch']:.2f} % > {100 * d['limit']:.2f} %"})
        cj = d.get("couplings", {})
        miss: dict[str, list[str]] = {}
        for r in cj.get("rows", []):
            if not r.get("ok"):
                (a, b), (ia, ib) = r["coupling"], r["image"]
                n0, n1 = r["ref"]["nets"]
                miss.setdefault(r["id"], []).append(
                    f"under the swap of {r['image_of']}: C({a}, {b}) {r['c_ff']:.4f} fF vs its image C({ia}, {ib}) "
                    f"{r['c_image_ff']:.4f} fF, {100 * r['miss']:.2f} % of max C({n0}), C({n1}) "
                    f"{r['ref']['c_ff']:.4f} fF > {100 * cj['limit']:.2f} %"
                    + (" (gated: fails the step)" if r.get("gated") else ""))
        for i, texts in miss.items():
            out.append({"id": i, "text": f"{cell}: coupling " + "; ".join(texts)})
        for u in cj.get("unknown", []):
            a, b = u["coupling"]
            out.append({"id": u["id"],
                        "text": f"{cell}: coupling C({a}, {b}) {u['c_ff']:.4f} fF not judged: no schematic name "
                                f"for {', '.join(u['no_name'])}" + (" (gated: fails the step)" if u.get("gated") else "")})
    for (cell, s), d in data.items():
        if s != "chain":
            continue
        for r in d.get("rows", []):
            if not r.get("within"):
                out.append({"id": r["id"],
                            "text": f"{cell}: ngspice {r['ngspice_ps']['rise']} / {r['ngspice_ps']['fall']} ps vs STA "
                                    f"{r['sta_ps']['rise']} / {r['sta_ps']['fall']} ps (rise / fall), "
                                    f"limit {100 * d['limit_rel']:.0f} %"})
    if (TILE, "energy") in data:              # the energy report's figures past their goal
        from .signoff import energy
        out += energy.unmet_rows(data[(TILE, "energy")])
    for (cell, s), d in data.items():
        if d["verdict"] in ("fail", "error"):
            out.append({"id": f"step-{cell}-{s}", "text": f"{cell}: step {s}: {d['verdict']}"})
    return out


def array_findings(arrays_build: Path, reference_build: Path | None = None) -> list[dict]:
    """Unmet figures of the array macros' run (<arrays_build>/results/arrays.json, make arrays):
    each output pair's O/Obar miss (R5-balance-<id>-via), each worst evaluation delay at typ over
    the reference build's (<reference_build>/results/reference.json) past spec [array_sim]
    delay_ratio_goal (R5-delay-ratio-<id>), each array that fails or cannot run
    (step-arrays-<id>). A missing or garbled result raises UnmetError."""
    d = _read_result(Path(arrays_build) / "results" / "arrays.json", "the arrays run (make arrays)")
    ref = {}
    if reference_build is not None:
        ref = _read_result(Path(reference_build) / "results" / "reference.json",
                           "the reference builds (make reference)").get("functions", {})
    goal = float(spec.load()["array_sim"]["delay_ratio_goal"])
    out = []
    if not d.get("arrays"):
        raise UnmetError(f"the arrays run holds no array: {arrays_build}")
    for f, r in d["arrays"].items():
        if r.get("verdict") in ("fail", "error"):
            out.append({"id": f"step-arrays-{f}", "text": f"{f}: make arrays: {r.get('verdict')}: "
                                                           + "; ".join(r.get("causes", [r.get("error", "")]))[:300]})
        sm = r.get("sim") or {}
        for m in sm.get("balance", {}).get("misses", []):
            out.append({"id": f"R5-balance-{f}-via", "text": f"{f}: {m['text']}"})
        ed = sm.get("check", {}).get("corners", {}).get("typ", {}).get("figures", {}).get("eval_delay_ps")
        rd = ref.get(f, {}).get("delay", {}).get("typ", {}).get("delay_ps")
        if ed and rd and ed["worst"] / rd > goal:
            out.append({"id": f"R5-delay-ratio-{f}",
                        "text": f"{f}: worst evaluation delay at typ {ed['worst']:.0f} ps ({ed['worst_at']}) = "
                                f"{ed['worst'] / rd:.1f} x the reference's {rd:.1f} ps > {goal:g} x"})
    return out


def print_list(build: Path | None = None, out=sys.stdout, cell_list: list[str] | None = None,
               arrays_build: Path | None = None, reference_build: Path | None = None) -> int:
    rs = rows()
    fs = findings(build, cell_list)   # before printing anything: a partial run prints no list
    if arrays_build is not None:
        fs += array_findings(arrays_build, reference_build)
    known = {r["id"] for r in rs}
    print("=" * 78, file=out)
    print(f"LIST OF UNMET FIGURES ({len(rs)} rows, docs/unmet.toml)", file=out)
    print("=" * 78, file=out)
    for r in rs:
        print(f"- [{r['id']}] {r['what']}\n    reason: {r['reason']}", file=out)
    if fs:
        print("-" * 78, file=out)
        print("unmet in the newest run (build/results/<cell>/):", file=out)
        for f in fs:
            flag = "" if f["id"] in known else "   <-- NOT IN docs/unmet.toml"
            print(f"- [{f['id']}] {f['text']}{flag}", file=out)
    print("=" * 78, file=out)
    if not rs and not fs:
        print("the list is empty", file=out)
    return len(rs)


def main() -> int:
    """OMTILE_ARRAYS_BUILD (and OMTILE_REFERENCE_BUILD): read the array macros' findings from
    that build too (CI: the test session's build/test-arrays, build/test-reference)."""
    import os
    ab, rb = os.environ.get("OMTILE_ARRAYS_BUILD"), os.environ.get("OMTILE_REFERENCE_BUILD")
    try:
        print_list(arrays_build=Path(ab) if ab else None, reference_build=Path(rb) if rb else None)
    except UnmetError as ex:
        print(f"unmet: cannot print the list: {ex}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
