"""Logic check, Icarus half: stimulus for a cell of the table, the Verilog model's response,
comparison. Every function takes the cell's table (spec.cell(name)): its inputs and outputs
(ports and directions) and its protocol (predischarge, eval_codes, pairs).

A vector list is a sequence of steps, each a dict {"phase": "pre" | "eval", <input>: 0/1, ...}
(tests may also give "x" or "z" for an input). Each step lasts spec["bench"]["phase_ns"]; the
outputs are sampled at the end of the step. A response is a list of {<output>: v} with v in
"0", "1", "x" (a "z" from the simulator is reported as "x": a floating rail is unknown).

A check that cannot run raises LogicError; no function here returns a partial result.
"""
from __future__ import annotations

import itertools
import re
import shutil
import subprocess
from pathlib import Path

from .. import spec

_DONE_RE = re.compile(r"^DONE (\d+)$")


class LogicError(RuntimeError):
    """The logic check could not run, or its output could not be read in full."""


def model_path(c: dict) -> Path:
    """The committed Verilog model: cells/<name>/<name>.v in the repository."""
    name = c["name"]
    return spec.ROOT / "cells" / name / f"{name}.v"


def icarus_available() -> None:
    """Raise LogicError unless both iverilog and vvp are on PATH."""
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise LogicError(
            f"Icarus Verilog not usable: {', '.join(missing)} not found on PATH; "
            "the logic check cannot run")


def vectors_all(c: dict, predischarge_first: bool = True) -> list[dict]:
    """The cell's protocol, in a fixed order: for each evaluation code of the table (its select
    levels) every value of the data inputs (the inputs the code does not set; a dual-rail data
    pair of the table takes its two complementary values, any other data input 0 and 1, in port
    order), each evaluation step preceded by a pre-discharge step (the table's predischarge
    levels). With predischarge_first=False only the evaluation steps are listed."""
    ins = spec.inputs(c)
    pre = dict(c["predischarge"])
    if sorted(pre) != sorted(ins):
        raise LogicError(f"{c['name']}: predischarge sets {sorted(pre)}, the inputs are {sorted(ins)}")
    steps: list[dict] = []
    for code in c["eval_codes"]:
        unknown = [p for p in code if p not in ins]
        if unknown:
            raise LogicError(f"{c['name']}: eval code {code} sets {unknown}, which are not inputs")
        data = [p for p in ins if p not in code]
        # the free variables: a data pair counts once (its true rail), a lone data input once
        free, comp = [], {}
        for p in data:
            if p in comp:
                continue
            pair = next((q for q in c.get("pairs", []) if p in q and all(x in data for x in q)), None)
            if pair:
                comp[pair[1]] = pair[0]
                free.append(pair[0])
            else:
                free.append(p)
        for vals in itertools.product((0, 1), repeat=len(free)):
            v = dict(zip(free, vals))
            ev = {"phase": "eval"}
            for p in ins:
                ev[p] = code[p] if p in code else (1 - v[comp[p]] if p in comp else v[p])
            if predischarge_first:
                steps.append({"phase": "pre", **{p: pre[p] for p in ins}})
            steps.append(ev)
    return steps


def _bit(value, step: int, pin: str) -> str:
    """A step's input value as a Verilog 1-bit literal."""
    v = str(value).strip().lower()
    if v in ("0", "1", "x", "z"):
        return "1'b" + v
    raise LogicError(f"step {step}: input {pin} = {value!r} is not 0, 1, x or z")


def _testbench(vectors: list[dict], module: str, phase_ps: float, inputs: list[str],
               outputs: list[str]) -> str:
    lines = [
        "`timescale 1ps/1fs",
        "module omtile_logic_tb;",
        f"  reg {', '.join(inputs)};",
        f"  wire {', '.join(outputs)};",
        f"  {module} dut ("
        + ", ".join(f".{p}({p})" for p in [*inputs, *outputs]) + ");",
        "  initial begin",
    ]
    shown = " ".join(f"{o}=%b" for o in outputs)
    for k, step in enumerate(vectors):
        missing = [p for p in inputs if p not in step]
        if missing:
            raise LogicError(f"step {k}: no value for {', '.join(missing)}")
        assigns = " ".join(f"{p} = {_bit(step[p], k, p)};" for p in inputs)
        lines.append(f"    // step {k} ({step.get('phase', '?')})")
        lines.append(f"    {assigns}")
        lines.append(f"    #({phase_ps});")
        lines.append(f'    $display("STEP {k} {shown}", {", ".join(outputs)});')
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


def run_tool(cmd: list[str], what: str, cwd: Path) -> subprocess.CompletedProcess:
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


def parse_output(text: str, n_steps: int, outputs: list[str]) -> list[dict]:
    """Read the testbench's output: exactly STEP 0 .. STEP n-1 in order, then DONE n.

    Any other line, a step out of order, a missing step or a missing DONE raises LogicError.
    """
    step_re = re.compile(r"^STEP (\d+) " + " ".join(f"{re.escape(o)}=([01xXzZ])" for o in outputs) + "$")
    got: list[dict] = []
    done = False
    for lineno, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if done:
            raise LogicError(f"simulator output line {lineno} after DONE: {raw!r}")
        m = step_re.match(line)
        if m:
            k = int(m.group(1))
            if k != len(got):
                raise LogicError(f"simulator output line {lineno}: step {k} where step "
                                 f"{len(got)} was expected")
            got.append({o: v.lower().replace("z", "x") for o, v in zip(outputs, m.groups()[1:])})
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


def run_icarus(c: dict, vectors: list[dict], model: Path, workdir: Path) -> list[dict]:
    """Simulate the cell's Verilog model on the steps; return {<output>: v} per step.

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
    ins, outs = spec.inputs(c), spec.outputs(c)
    tb.write_text(_testbench(vectors, c["name"], phase_ps, ins, outs))
    image = workdir / "logic_tb.vvp"
    image.unlink(missing_ok=True)
    run_tool(["iverilog", "-g2012", "-gspecify", "-s", "omtile_logic_tb", "-o", str(image),
          str(tb), str(model.resolve())], "iverilog", workdir)
    if not image.is_file():
        raise LogicError("iverilog produced no simulation image")
    proc = run_tool(["vvp", "-n", str(image)], "vvp", workdir)
    (workdir / "logic_tb.log").write_text(proc.stdout + proc.stderr)
    return parse_output(proc.stdout, len(vectors), outs)


def step_text(step: dict) -> str:
    """A step's phase and input levels, e.g. "eval S=0 Sbar=1 A=1 ..."."""
    return " ".join([str(step.get("phase", "?"))] + [f"{k}={v}" for k, v in step.items() if k != "phase"])


def compare(expected: list[dict], got: list[dict], vectors: list[dict] | None = None) -> list[str]:
    """Mismatch descriptions, empty when equal; each names the step (with its inputs when the
    vectors are given) and the output pin: "step 3 (eval S=0 ...) O: expected 1, got 0".

    A length difference is a mismatch; "x" on either side is a mismatch unless both are "x".
    The outputs compared are those of the expected response.
    """
    out: list[str] = []
    if len(expected) != len(got):
        out.append(f"step count differs: expected {len(expected)}, got {len(got)}")
    for k, (e, g) in enumerate(zip(expected, got)):
        where = f"step {k}" + (f" ({step_text(vectors[k])})" if vectors and k < len(vectors) else "")
        for pin in e:
            ev = str(e.get(pin, "missing")).lower()
            gv = str(g.get(pin, "missing")).lower()
            if ev not in ("0", "1", "x"):
                out.append(f"{where} {pin}: expected value {ev!r} is not 0, 1 or x")
            elif gv not in ("0", "1", "x"):
                out.append(f"{where} {pin}: got value {gv!r} is not 0, 1 or x")
            elif ev != gv:                    # covers x against 0/1; x against x is equal
                out.append(f"{where} {pin}: expected {ev}, got {gv}")
    return out


def expected_from_model(c: dict, vectors: list[dict], workdir: Path) -> list[dict]:
    """The cell's committed Verilog model's response to the steps."""
    return run_icarus(c, vectors, model_path(c), workdir)
