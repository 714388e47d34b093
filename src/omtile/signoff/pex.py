"""Extraction: klayout-pex 2.5D (mode CC) on a cell GDS against its schematic.

klayout-pex was chosen over Magic 8.3.629 because the kit notes measure Magic's same-layer
sidewall coupling at twice that of klayout-pex (and of newer Magic), with C lines in a different
order on each run; klayout-pex is deterministic and ships its own SG13G2 technology.
kpex exits 0 even when its own LVS fails, so with a schematic the step also requires
"Netlists match" in its log. The netlists that the logic and characterisation benches simulate
are extracted without a schematic (kpex then compares with a dummy), so that a layout fault
reaches the simulation instead of stopping at an LVS mismatch; there the step requires the
subcircuit to carry every expected port and at least one device.
"""
from __future__ import annotations

import argparse
import collections
import re
import shutil
import sys
from pathlib import Path

from .. import runinfo, spec
from .kit import SignoffError, run, tool_timeout

_UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def kpex_exe() -> str:
    exe = Path(sys.executable).parent / "kpex"
    if exe.exists():
        return str(exe)
    w = shutil.which("kpex")
    if not w:
        raise SignoffError("kpex (klayout-pex) is not installed in this environment")
    return w


def extract(gds: Path, cell: str, run_dir: Path, cdl: Path | None = None,
            ports: list[str] | None = None, min_devices: int = 1) -> dict:
    """min_devices: the least device count the netlist must hold (0 for a cell whose schematic
    has none, e.g. the edge cell)."""
    for f in (gds, cdl):
        if f is not None and not f.exists():
            raise SignoffError(f"extraction input missing: {f}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    out = run_dir / f"{cell}_pex.spice"
    cmd = [kpex_exe(), "extract", "--pdk", spec.load()["kit"]["name"], "--gds", str(gds),
           *(["--schematic", str(cdl)] if cdl else []), "--cell", cell, "--2.5D", "--mode", "CC", "--threads", "1", "--out-dir", str(run_dir / "kpex"),
           "-o", str(out)]
    log = run_dir / "kpex.out"
    code, secs = run(cmd, log=log, timeout=tool_timeout("kpex_s"))
    text = log.read_text(errors="replace")
    if code != 0:
        raise SignoffError(f"kpex exit code {code}; see {log}")
    if cdl and ("Netlists match" not in text or "don't match" in text):
        raise SignoffError(f"kpex's own LVS did not report 'Netlists match'; see {log}")
    if not out.exists():
        raise SignoffError(f"kpex wrote no netlist {out}")
    net = parse_netlist(out, cell)
    if net["devices"] < min_devices:
        raise SignoffError(f"extracted netlist of {cell} holds {net['devices']} devices (at least {min_devices}): {out}")
    missing = [p for p in (ports or []) if p not in net["ports"]]
    if missing:
        raise SignoffError(f"extracted subcircuit {cell} lacks the ports {missing}: {out}")
    return {"netlist": str(out), "seconds": round(secs, 1), "ports": net["ports"],
            "net_cap_ff": net["net_cap_ff"], "devices": net["devices"]}


def _value(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", tok)
    if not m:
        raise SignoffError(f"unparsable value '{tok}' in the extracted netlist")
    num = float(m.group(1))
    suf = m.group(2).lower()
    if suf == "":
        return num
    if suf[0] in _UNITS:
        return num * _UNITS[suf[:1]]
    raise SignoffError(f"unknown unit in '{tok}'")


def spice_lines(path: Path) -> list[str]:
    """The lines of a SPICE file with '+' continuations joined."""
    lines: list[str] = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def parse_netlist(path: Path, cell: str) -> dict:
    """Ports, device count, total capacitance per net (fF) and each coupling capacitance (fF,
    `coupling_ff`: the C lines between two nets summed, keyed by the two net names sorted) of an
    extracted subcircuit. Net names lose kpex's escape ("\\$1" -> "$1"); the SPICE ground
    node "0" is a net like any other here.

    Every line inside the subcircuit must be a device (X/M), a capacitor (C), a resistor (R),
    a comment or a continuation; anything else is an error.
    """
    if not path.exists():
        raise SignoffError(f"extracted netlist missing: {path}")
    lines = spice_lines(path)
    ports = None
    ended = False
    caps: collections.Counter[str] = collections.Counter()
    pair_caps: collections.Counter[tuple[str, str]] = collections.Counter()
    devices = 0
    inside = False
    for ln in lines:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        head = s.split()[0].upper()
        if head == ".SUBCKT":
            toks = s.split()
            if toks[1] == cell:
                ports = toks[2:]
                inside = True
            continue
        if head == ".ENDS":
            if inside:
                ended = True
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("C"):
            toks = s.split()
            if len(toks) < 4:
                raise SignoffError(f"unparsable capacitor line: {s}")
            v = _value(toks[3]) * 1e15
            a, b = (n.replace("\\", "") for n in toks[1:3])
            for n in (a, b):
                caps[n] += v
            if a != b:
                pair_caps[tuple(sorted((a, b)))] += v
        elif head.startswith(("X", "M")):
            devices += 1
        elif head.startswith("R"):
            continue
        else:
            raise SignoffError(f"unexpected line in the extracted netlist: {s}")
    if ports is None or not ended:
        raise SignoffError(f"subcircuit {cell} missing or unterminated in {path}")
    return {"ports": ports, "devices": devices, "net_cap_ff": {k: round(v, 6) for k, v in sorted(caps.items())},
            "coupling_ff": {k: round(v, 9) for k, v in sorted(pair_caps.items())}}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", type=Path, required=True)
    ap.add_argument("--cdl", type=Path, default=None)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--run-dir", type=Path, required=True)
    ap.add_argument("--step", default=None)
    a = ap.parse_args(argv)
    try:
        res = extract(a.gds, a.cell, a.run_dir, a.cdl)
    except SignoffError as ex:
        print(f"PEX: cannot run: {ex}", file=sys.stderr)
        return 2
    if a.step:
        runinfo.write_result(a.step, res)
    print(f"PEX {a.cell}: {res['devices']} devices, {len(res['net_cap_ff'])} nets, {res['seconds']} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
