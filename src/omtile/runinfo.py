"""Run stamps: every figure names the run that made it (command, UTC date, commit)."""
from __future__ import annotations

import datetime as _dt
import json
import os
import shlex
import subprocess
import sys
from pathlib import Path

from . import spec
from .spec import ROOT

BUILD = Path(os.environ.get("OMTILE_BUILD", ROOT / "build"))


def commit() -> str:
    to = float(spec.load()["timeouts"]["git_s"])
    try:
        out = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                             capture_output=True, text=True, timeout=to)
        rev = out.stdout.strip() or "uncommitted"
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, timeout=to).stdout.strip()
        return rev + ("+changes" if dirty else "")
    except (OSError, subprocess.SubprocessError):
        return "unknown"


def stamp(command: str | None = None) -> dict:
    if command is None:
        argv = list(sys.argv)
        mod = Path(argv[0]).resolve() if argv else None
        src = ROOT / "src"
        if mod and mod.suffix == ".py" and src in mod.parents:
            name = ".".join(mod.relative_to(src).with_suffix("").parts)
            argv = ["python", "-m", name] + argv[1:]
        command = " ".join(shlex.quote(a) for a in argv)
    cmd = command
    if os.environ.get("CI"):
        where = "CI (.ci/run)"
    else:
        where = "local"
    return {
        "command": cmd,
        "date": _dt.datetime.now(_dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "commit": commit(),
        "where": where,
    }


def text(st: dict, where: bool = False) -> str:
    """A run stamp as the datasheet names it: `command`, date, commit [(where)]; paths inside the
    checkout are written relative to it."""
    cmd = str(st.get("command", "?")).replace(str(ROOT) + "/", "")
    return f"`{cmd}`, {st.get('date', '?')}, commit {st.get('commit', '?')}" + (f" ({st.get('where', '?')})" if where else "")


def result_path(step: str, build: Path | None = None, cell: str | None = None) -> Path:
    """build/results/<cell>/<step>.json (a step of one cell of the table), or
    build/results/<step>.json for a result of no cell (a tool run on its own)."""
    b = build or BUILD
    return b / "results" / cell / f"{step}.json" if cell else b / "results" / f"{step}.json"


def write_result(step: str, data: dict, build: Path | None = None, cell: str | None = None) -> Path:
    """build/results/<cell>/<step>.json (or build/results/<step>.json), with the run stamp."""
    out = result_path(step, build, cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    data = dict(data)
    data.setdefault("run", stamp())
    out.write_text(json.dumps(data, indent=2, sort_keys=True) + "\n")
    return out


def read_result(step: str, build: Path | None = None, cell: str | None = None) -> dict:
    p = result_path(step, build, cell)
    if not p.exists():
        raise FileNotFoundError(f"no result for step {step}{' of ' + cell if cell else ''}: {p}")
    return json.loads(p.read_text())
