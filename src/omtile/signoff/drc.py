"""DRC sign-off: the kit's run_drc.py with --no_density (never --disable_extra_rules).

Verdict from the report database (.lyrdb), cross-checked with the script's exit code:
pass only when the report exists, parses, holds a category list and at most
limits.drc_errors items, and the exit code agrees (0 with no items, 1 with items).
"""
from __future__ import annotations

import argparse
import collections
import shutil
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from .. import runinfo, spec
from .kit import SignoffError, drc_script, kit_python, run


def parse_lyrdb(path: Path) -> dict[str, int]:
    """Violation count per rule from a KLayout report database. Raises on anything unreadable."""
    if not path.exists():
        raise SignoffError(f"DRC report missing: {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as ex:
        raise SignoffError(f"DRC report unreadable ({ex}): {path}") from ex
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise SignoffError(f"DRC report lacks its categories or items section: {path}")
    counts: collections.Counter[str] = collections.Counter()
    for item in root.find("items").iter("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        if not cat:
            raise SignoffError(f"DRC report item without a category: {path}")
        mult = item.findtext("multiplicity")
        counts[cat] += int(mult) if mult and mult.strip().isdigit() else 1
    return dict(counts)


def verdict(counts: dict[str, int], exit_code: int) -> dict:
    limit = spec.limits()["drc_errors"]
    total = sum(counts.values())
    problems = []
    if total > limit:
        problems.append(f"{total} violations > limit {limit}: " + ", ".join(f"{k} x{v}" for k, v in sorted(counts.items())))
    if exit_code not in (0, 1):
        problems.append(f"run_drc.py exit code {exit_code}")
    elif (exit_code == 0) != (total == 0):
        problems.append(f"run_drc.py exit code {exit_code} disagrees with {total} reported violations")
    return {"verdict": "pass" if not problems else "fail", "violations": total,
            "by_rule": counts, "problems": problems}


def check(gds: Path, run_dir: Path, topcell: str | None = None) -> dict:
    if not gds.exists():
        raise SignoffError(f"layout missing: {gds}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    # KLayout threads of each rule deck: spec flow.drc_threads (the kit's run_drc.py sets them with
    # --density_thr for every deck it runs; its default, one per core, once left the
    # sg13g2_maximal deck spinning for 25 minutes on a small tile while other runs shared the cores)
    cmd = [kit_python(), str(drc_script()), f"--path={gds}", "--no_density", f"--run_dir={run_dir}",
           f"--density_thr={int(spec.load()['flow']['drc_threads'])}"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    code, secs = run(cmd, log=run_dir / "run_drc.out")
    reports = sorted(run_dir.glob("*.lyrdb"))
    if len(reports) != 1:
        raise SignoffError(f"expected one .lyrdb in {run_dir}, found {len(reports)} (exit {code})")
    res = verdict(parse_lyrdb(reports[0]), code)
    res.update({"gds": str(gds), "seconds": round(secs, 1), "report": str(reports[0])})
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", type=Path, required=True)
    ap.add_argument("--run-dir", type=Path, required=True)
    ap.add_argument("--step", default=None, help="result name under build/results")
    a = ap.parse_args(argv)
    try:
        res = check(a.gds, a.run_dir)
    except SignoffError as ex:
        print(f"DRC: cannot run: {ex}", file=sys.stderr)
        return 2
    if a.step:
        runinfo.write_result(a.step, res)
    print(f"DRC {a.gds.name}: {res['verdict']} ({res['violations']} violations, {res['seconds']} s)")
    for p in res["problems"]:
        print("  " + p)
    return 0 if res["verdict"] == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
