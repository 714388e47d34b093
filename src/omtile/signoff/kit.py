"""Running the kit's own sign-off scripts (run_drc.py, run_lvs.py) and external tools."""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from pathlib import Path

from .. import spec, tech


class SignoffError(RuntimeError):
    """A sign-off step could not run or its output could not be read: the step fails."""


def kit_python() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).exists():
        raise SignoffError("PYTHON_EXE (the Python with the klayout module for the kit's scripts) is not set or missing")
    return exe


def need_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise SignoffError(f"required tool '{name}' is not on PATH")
    return path


def tool_timeout(name: str) -> float:
    """A tool's time-out in seconds, spec [timeouts] (a safety net, never a limit on a result)."""
    return float(spec.load()["timeouts"][name])


def run(cmd: list[str], cwd: Path | None = None, log: Path | None = None,
        timeout: float | None = None, env: dict | None = None) -> tuple[int, float]:
    """Run a command; return (exit code, wall seconds). A time-out is an error, never a pass.

    The time-out (spec timeouts.tool_s unless given) is a safety net for a hung tool only; no
    result depends on it. PDK is set to the spec's kit name.
    """
    if timeout is None:
        timeout = tool_timeout("tool_s")
    t0 = time.monotonic()
    e = dict(os.environ)
    e["PDK"] = spec.load()["kit"]["name"]
    if env:
        e.update(env)
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=e)
    except subprocess.TimeoutExpired as ex:
        raise SignoffError(f"time-out after {timeout} s: {' '.join(cmd)}") from ex
    except FileNotFoundError as ex:
        raise SignoffError(f"cannot run {cmd[0]}: {ex}") from ex
    if log:
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    return p.returncode, time.monotonic() - t0


def tech_lef() -> Path:
    """The kit's technology LEF (spec kit.tech_lef in libs.ref/<stdcell_lib>/lef)."""
    from .. import spec
    p = tech.stdcell_dir() / "lef" / spec.load()["kit"]["tech_lef"]
    if not p.is_file():
        raise SignoffError(f"kit technology LEF missing: {p}")
    return p


def kit_liberty(corner_name: str) -> Path:
    """The kit standard-cell Liberty of one spec corner."""
    from .. import spec
    lib = spec.load()["kit"]["stdcell_lib"]
    p = tech.stdcell_dir() / "lib" / f"{lib}_{spec.corners()[corner_name]['liberty']}.lib"
    if not p.is_file():
        raise SignoffError(f"kit Liberty missing: {p}")
    return p


def drc_script() -> Path:
    p = tech.klayout_tech() / "drc" / "run_drc.py"
    if not p.exists():
        raise SignoffError(f"kit DRC script missing: {p}")
    return p


def lvs_script() -> Path:
    p = tech.klayout_tech() / "lvs" / "run_lvs.py"
    if not p.exists():
        raise SignoffError(f"kit LVS script missing: {p}")
    return p
