"""Logic check, Icarus half: stimulus for the PLB, the Verilog model's response, comparison.

A vector list is a sequence of steps, each a dict
    {"phase": "pre" | "eval", "A": 0/1, "Abar": .., "B": .., "Bbar": .., "S": .., "Sbar": ..}
(tests may also give "x" or "z" for an input). Each step lasts spec["bench"]["phase_ns"]; the
outputs are sampled at the end of the step. A response is a list of {"O": v, "Obar": v} with v
in "0", "1", "x" (a "z" from the simulator is reported as "x": a floating rail is unknown).

A check that cannot run raises LogicError; no function here returns a partial result.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from .. import spec

INPUTS = ("A", "Abar", "B", "Bbar", "S", "Sbar")
OUTPUTS = ("O", "Obar")
EVAL_CODES = ((0, 1), (1, 0))      # (S, Sbar): O = A, then O = B

_STEP_RE = re.compile(r"^STEP (\d+) O=([01xXzZ]) Obar=([01xXzZ])$")
_DONE_RE = re.compile(r"^DONE (\d+)$")


class LogicError(RuntimeError):
    """The logic check could not run, or its output could not be read in full."""


def _plb_name() -> str:
    return spec.cell()["name"]


def model_path() -> Path:
    """The committed Verilog model: cells/<plb>/<plb>.v in the repository."""
    name = _plb_name()
    return spec.ROOT / "cells" / name / f"{name}.v"


def icarus_available() -> None:
    """Raise LogicError unless both iverilog and vvp are on PATH."""
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise LogicError(
            f"Icarus Verilog not usable: {', '.join(missing)} not found on PATH; "
            "the logic check cannot run")


def vectors_all(predischarge_first: bool = True) -> list[dict]:
    """The 8 valid evaluation codes (2 select codes x 4 data values), in a fixed order.

    For (S, Sbar) in (0,1), (1,0) and A, B in {0, 1} (Abar = not A, Bbar = not B): a
    pre-discharge step (S = Sbar = spec plb.predischarge_select, all data rails 0) followed by
    the evaluation step. With predischarge_first=False only the evaluation steps are listed.
    """
    pre_s, pre_sbar = spec.cell()["predischarge_select"]
    steps: list[dict] = []
    for s, sbar in EVAL_CODES:
        for a in (0, 1):
            for b in (0, 1):
                if predischarge_first:
                    steps.append({"phase": "pre", "A": 0, "Abar": 0, "B": 0, "Bbar": 0,
                                  "S": pre_s, "Sbar": pre_sbar})
                steps.append({"phase": "eval", "A": a, "Abar": 1 - a, "B": b, "Bbar": 1 - b,
                              "S": s, "Sbar": sbar})
    return steps


def _bit(value, step: int, pin: str) -> str:
    """A step's input value as a Verilog 1-bit literal."""
    v = str(value).strip().lower()
    if v in ("0", "1", "x", "z"):
        return "1'b" + v
    raise LogicError(f"step {step}: input {pin} = {value!r} is not 0, 1, x or z")


def _testbench(vectors: list[dict], module: str, phase_ps: float) -> str:
    lines = [
        "`timescale 1ps/1fs",
        "module omtile_logic_tb;",
        f"  reg {', '.join(INPUTS)};",
        f"  wire {', '.join(OUTPUTS)};",
        f"  {module} dut ("
        + ", ".join(f".{p}({p})" for p in INPUTS + OUTPUTS) + ");",
        "  initial begin",
    ]
    for k, step in enumerate(vectors):
        missing = [p for p in INPUTS if p not in step]
        if missing:
            raise LogicError(f"step {k}: no value for {', '.join(missing)}")
        assigns = " ".join(f"{p} = {_bit(step[p], k, p)};" for p in INPUTS)
        lines.append(f"    // step {k} ({step.get('phase', '?')})")
        lines.append(f"    {assigns}")
        lines.append(f"    #({phase_ps});")
        lines.append(f'    $display("STEP {k} O=%b Obar=%b", O, Obar);')
    lines += [
        f'    $display("DONE {len(vectors)}");',
        "    $finish(0);",
        "  end",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def timeout_s() -> float:
    """Safety net for iverilog and vvp (spec timeouts.icarus_s); a time-out is a failure."""
    return float(spec.load()["timeouts"]["icarus_s"])


def _run(cmd: list[str], what: str, cwd: Path) -> subprocess.CompletedProcess:
    try:
        proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout_s())
    except subprocess.TimeoutExpired as e:
        raise LogicError(f"{what} timed out after {timeout_s()} s") from e
    except OSError as e:
        raise LogicError(f"{what} could not start: {e}") from e
    if proc.returncode != 0:
        raise LogicError(f"{what} failed (exit {proc.returncode}):\n"
                         f"{proc.stdout.strip()}\n{proc.stderr.strip()}".rstrip())
    return proc


def parse_output(text: str, n_steps: int) -> list[dict]:
    """Read the testbench's output: exactly STEP 0 .. STEP n-1 in order, then DONE n.

    Any other line, a step out of order, a missing step or a missing DONE raises LogicError.
    """
    got: list[dict] = []
    done = False
    for lineno, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if done:
            raise LogicError(f"simulator output line {lineno} after DONE: {raw!r}")
        m = _STEP_RE.match(line)
        if m:
            k = int(m.group(1))
            if k != len(got):
                raise LogicError(f"simulator output line {lineno}: step {k} where step "
                                 f"{len(got)} was expected")
            o, obar = (v.lower().replace("z", "x") for v in m.group(2, 3))
            got.append({"O": o, "Obar": obar})
            continue
        m = _DONE_RE.match(line)
        if m:
            if int(m.group(1)) != n_steps or len(got) != n_steps:
                raise LogicError(f"simulator reported DONE {m.group(1)} after {len(got)} "
                                 f"steps; {n_steps} were applied")
            done = True
            continue
        raise LogicError(f"simulator output line {lineno} not understood: {raw!r}")
    if not done:
        raise LogicError(f"simulator output ended after {len(got)} of {n_steps} steps "
                         "without DONE")
    return got


def run_icarus(vectors: list[dict], model: Path, workdir: Path) -> list[dict]:
    """Simulate the Verilog model on the steps; return {"O", "Obar"} per step.

    Writes the testbench, the compiled image and the log into workdir.
    """
    icarus_available()
    if not vectors:
        raise LogicError("no steps to simulate")
    model = Path(model).resolve()
    if not model.is_file():
        raise LogicError(f"Verilog model {model} not found")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    phase_ps = float(spec.load()["bench"]["phase_ns"]) * 1000.0

    tb = workdir / "logic_tb.v"
    tb.write_text(_testbench(vectors, _plb_name(), phase_ps))
    image = workdir / "logic_tb.vvp"
    image.unlink(missing_ok=True)
    _run(["iverilog", "-g2012", "-gspecify", "-s", "omtile_logic_tb", "-o", str(image),
          str(tb), str(model.resolve())], "iverilog", workdir)
    if not image.is_file():
        raise LogicError("iverilog produced no simulation image")
    proc = _run(["vvp", "-n", str(image)], "vvp", workdir)
    (workdir / "logic_tb.log").write_text(proc.stdout + proc.stderr)
    return parse_output(proc.stdout, len(vectors))


def compare(expected: list[dict], got: list[dict]) -> list[str]:
    """Mismatch descriptions, empty when equal.

    A length difference is a mismatch; "x" on either side is a mismatch unless both are "x".
    """
    out: list[str] = []
    if len(expected) != len(got):
        out.append(f"step count differs: expected {len(expected)}, got {len(got)}")
    for k, (e, g) in enumerate(zip(expected, got)):
        for pin in OUTPUTS:
            ev = str(e.get(pin, "missing")).lower()
            gv = str(g.get(pin, "missing")).lower()
            if ev not in ("0", "1", "x"):
                out.append(f"step {k} {pin}: expected value {ev!r} is not 0, 1 or x")
            elif gv not in ("0", "1", "x"):
                out.append(f"step {k} {pin}: got value {gv!r} is not 0, 1 or x")
            elif ev != gv:                    # covers x against 0/1; x against x is equal
                out.append(f"step {k} {pin}: expected {ev}, got {gv}")
    return out


def expected_from_model(vectors: list[dict], workdir: Path) -> list[dict]:
    """The committed Verilog model's response to the steps."""
    return run_icarus(vectors, model_path(), workdir)
