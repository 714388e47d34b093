"""Dual-rail balance: total extracted capacitance of each true/complement pair.

mismatch = |C(true) - C(complement)| / max(C(true), C(complement)), against limits.balance_rel.
A miss on a pair in plb.balance_gated fails the step; a miss on any other pair is reported and
goes on the list of unmet figures.
"""
from __future__ import annotations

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
            "listed": [r["pair"] for r in rows if not r["ok"] and not r["gated"]]}
