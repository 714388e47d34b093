"""The re-simulation figures of one or more `make array ... SIM=1` results (<name>_array.json) as
Markdown tables: per array and corner the worst and least evaluation delay, time to swing and
pre-discharge time with their vectors, the energy per phase and cycle (min, max, NED, NSD), the
derived phases, the O/Obar balance and the wall time of each step.

    python tools/array_sim_report.py build/p5/parity5_array.json build/p8/parity8_array.json
"""
from __future__ import annotations

import json
import sys
from pathlib import Path


def main(paths: list[str]) -> int:
    rs = [json.loads(Path(p).read_text()) for p in paths]
    print("| array | corner | pass | phases pre / ev (ns) | agree | evaluation delay worst (vector) / least (vector), ps "
          "| time to swing worst / least, ps | pre-discharge worst / least, ps | lowest high rail, V "
          "| highest low rail, V |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for r in rs:
        sm = r["sim"]
        for tag in ("measure", "check"):
            if tag not in sm:
                continue
            p = sm[tag]
            for cn, c in p["corners"].items():
                f = c["figures"]

                def wl(k, at=True):
                    x = f[k]
                    if x is None:
                        return "-"
                    if at:
                        return f"{x['worst']:.0f} ({x['worst_at']}) / {x['least']:.0f} ({x['least_at']})"
                    return f"{x['worst']:.0f} / {x['least']:.0f}"
                print(f"| {r['name']} | {cn} | {tag} | {p['phases_ns']['pre']:g} / {p['phases_ns']['ev']:g} "
                      f"| {c['agree']} of {len(c['rows'])} | {wl('eval_delay_ps')} | {wl('swing_ps', False)} "
                      f"| {wl('pre_discharge_ps', False)} | {f['high_v']['least']:.3f} | {f['low_v']['worst']:.3f} |")
    print()
    print("| array | corner | phase | E min (vector) fJ | E max (vector) fJ | mean fJ | NED | NSD |")
    print("|---|---|---|---|---|---|---|---|")
    for r in rs:
        for cn, c in r["sim"].get("check", {}).get("corners", {}).items():
            for ph, e in c["energy_fj"].items():
                print(f"| {r['name']} | {cn} | {ph} | {e['min']:.1f} ({e['min_at']}) | {e['max']:.1f} ({e['max_at']}) "
                      f"| {e['mean']:.1f} | {100 * e['ned']:.1f} % | {100 * e['nsd']:.2f} % |")
    print()
    print("| array | pair | C(O) / C(Obar) fF | mismatch | limit | listed |")
    print("|---|---|---|---|---|---|")
    for r in rs:
        b = r["sim"]["balance"]
        for x in b["pairs"]:
            print(f"| {r['name']} | {'/'.join(x['pair'])} | {x['c_ff'][0]:.3f} / {x['c_ff'][1]:.3f} "
                  f"| {100 * x['mismatch']:.2f} % | {100 * b['limit']:g} % | {'no' if x['ok'] else 'yes'} |")
    print()
    print("| array | draw + DRC + LVS s | extraction s | Icarus s | measuring pass s | checking pass s | whole run s |")
    print("|---|---|---|---|---|---|---|")
    for r in rs:
        st = r["sim"]["seconds"]
        pre = r["seconds"] - sum(v for v in st.values())
        print(f"| {r['name']} | {pre:.0f} | {st['extraction']:.0f} | {st['icarus']:.1f} | {st.get('measure', 0):.0f} "
              f"| {st.get('check', 0):.0f} | {r['seconds']:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
