"""Dual-rail balance: total extracted capacitance of each true/complement pair.

mismatch = |C(true) - C(complement)| / max(C(true), C(complement)), against limits.balance_rel.
A miss on a pair in plb.balance_gated fails the step; a miss on any other pair is reported and
goes on the list of unmet figures.
"""
from __future__ import annotations

from .. import spec
from .kit import SignoffError


def mismatch(ca: float, cb: float) -> float:
    big = max(ca, cb)
    if not big > 0:
        raise SignoffError(f"non-positive capacitance pair ({ca}, {cb})")
    return abs(ca - cb) / big


def judge(net_cap_ff: dict[str, float], pairs: list[list[str]], gated: list[list[str]],
          limit: float) -> dict:
    rows = []
    gated_set = {tuple(p) for p in gated}
    for a, b in pairs:
        if a not in net_cap_ff or b not in net_cap_ff:
            raise SignoffError(f"extraction holds no capacitance for {a if a not in net_cap_ff else b}")
        m = mismatch(net_cap_ff[a], net_cap_ff[b])
        rows.append({"pair": [a, b], "c_ff": [net_cap_ff[a], net_cap_ff[b]],
                     "mismatch": round(m, 6), "ok": m <= limit, "gated": (a, b) in gated_set})
    missing = [p for p in gated_set if list(p) not in [r["pair"] for r in rows]]
    if missing:
        raise SignoffError(f"gated pairs not among the pairs: {missing}")
    fail = [r for r in rows if r["gated"] and not r["ok"]]
    return {"verdict": "fail" if fail else "pass", "limit": limit, "pairs": rows,
            "problems": [unbalanced(r, limit) for r in fail],
            "listed": [r["pair"] for r in rows if not r["ok"] and not r["gated"]]}


def unbalanced(r: dict, limit: float) -> str:
    """A pair past the limit, named with both C values and the mismatch."""
    (a, b), (ca, cb) = r["pair"], r["c_ff"]
    return (f"unbalanced pair {a}/{b}: C({a}) = {ca:.4f} fF, C({b}) = {cb:.4f} fF, "
            f"mismatch {100 * r['mismatch']:.2f} % > {100 * limit:g} %")


def simulated_net_cap(netlist, cell: str, nets: list[str], run_dir) -> dict[str, float]:
    """Total capacitance of each net rebuilt by simulation instead of by summing C lines in
    Python: the extracted capacitors of the subcircuit (devices left out) with the measured net
    driven by a 0 -> 1 V ramp and every other node at 0 V; ngspice integrates the charge that the
    source delivers (fF at 1 V)."""
    from pathlib import Path

    from . import pex, sim

    netlist = Path(netlist)
    run_dir = Path(run_dir)
    if not netlist.exists():
        raise SignoffError(f"extracted netlist missing: {netlist}")
    joined = pex.spice_lines(netlist)
    caps, inside, ports = [], False, None
    for ln in joined:
        t = ln.split()
        if not t:
            continue
        if t[0].upper() == ".SUBCKT" and len(t) > 1 and t[1] == cell:
            inside, ports = True, t[2:]
        elif inside and t[0].upper() == ".ENDS":
            inside = False
        elif inside and t[0][0].upper() == "C":
            if len(t) < 4:
                raise SignoffError(f"unparsable capacitor line: {ln}")
            caps.append((t[1].replace("\\", ""), t[2].replace("\\", ""), t[3]))
    if ports is None:
        raise SignoffError(f"subcircuit {cell} not found in {netlist}")
    bn = spec.load()["bench"]
    deck = [f"* net capacitance of {cell} by charge"]
    names = []
    for i, net in enumerate(nets):
        if net not in ports:
            raise SignoffError(f"net {net} is not a port of the extracted {cell}")
        deck.append(f"VN{i} n{i} 0 PWL(0 0 {bn['netcap_ramp_ns']}n 1)")
        k = 0
        for a, b, v in caps:
            na, nb = (f"n{i}" if x == net else "0" for x in (a, b))
            if na == nb:
                continue
            deck.append(f"C{i}_{k} {na} {nb} {v}")
            k += 1
        if k == 0:
            raise SignoffError(f"no capacitor on net {net}")
        deck.append(f".meas tran q{i} INTEG i(VN{i}) FROM=0 TO={bn['netcap_tran_ns']}n")
        names.append(f"q{i}")
    deck.append(f".tran {bn['netcap_step_ps']}p {bn['netcap_tran_ns']}n")
    out = sim.ngspice(deck, run_dir, "netcap")
    m = sim.parse_meas(out, names)
    return {net: -m[f"q{i}"] * 1e15 for i, net in enumerate(nets)}


def crosscheck(parsed: dict[str, float], simulated: dict[str, float], rel: float) -> list[str]:
    """Nets whose summed capacitance differs from the simulated one by more than rel."""
    missing = [n for n in simulated if n not in parsed]
    if missing:
        raise SignoffError(f"nets without a summed capacitance: {missing}")
    return [n for n, c in simulated.items() if abs(parsed[n] - c) > rel * c]
