"""The list of unmet figures (docs/unmet.toml), printed by `make unmet` and last by CI.

Besides the rows of the file, the printer reads the newest build results and prints every
figure that the run found unmet; a finding without its row in the file is flagged, since the
file must hold every figure not yet met.
"""
from __future__ import annotations

import json
import sys
import tomllib
from pathlib import Path

from . import runinfo
from .spec import ROOT

FILE = ROOT / "docs" / "unmet.toml"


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


def findings(build: Path | None = None) -> list[dict]:
    """Unmet figures found in the newest results (build/results/<cell>/<step>.json): (id, text)."""
    b = build or runinfo.BUILD
    res = b / "results"
    out = []
    for bal in sorted(res.glob("*/balance.json")) if res.exists() else []:
        cell = bal.parent.name
        d = json.loads(bal.read_text())
        for r in d.get("pairs", []):
            if not r.get("ok"):
                a, c = r["pair"]
                out.append({"id": f"balance-{cell}-{a}-{c}",
                            "text": f"{cell}: C({a}) {r['c_ff'][0]:.4f} fF vs C({c}) {r['c_ff'][1]:.4f} fF: "
                                    f"mismatch {100 * r['mismatch']:.2f} % > {100 * d['limit']:.2f} %"})
    for f in sorted(res.glob("*/*.json")) if res.exists() else []:
        d = json.loads(f.read_text())
        if d.get("verdict") in ("fail", "error"):
            cell = f.parent.name
            out.append({"id": f"step-{cell}-{f.stem}", "text": f"{cell}: step {f.stem}: {d['verdict']}"})
    return out


def print_list(build: Path | None = None, out=sys.stdout) -> int:
    rs = rows()
    known = {r["id"] for r in rs}
    print("=" * 78, file=out)
    print(f"LIST OF UNMET FIGURES ({len(rs)} rows, docs/unmet.toml)", file=out)
    print("=" * 78, file=out)
    for r in rs:
        print(f"- [{r['id']}] {r['what']}\n    reason: {r['reason']}", file=out)
    fs = findings(build)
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


if __name__ == "__main__":
    print_list()
