"""The input drivers' sizing bench (a study, not a gate): both drivers of spec [drivers] on one EV
ramp, each output rail loaded with the driver's stated load, at every corner of the spec.

    python tools/driver_study.py                       # the schematics (cells/<name>/<name>.cdl)
    python tools/driver_study.py --build build/f       # the extracted netlists of a flow build
    python tools/driver_study.py --json out.json

Bench: EV rises at 1 phase (bench phase_ns) and falls at 2 phases (ramp of bench input_slew_ps,
20-80 %), the run stops at 3 phases; X held at 0 in one instance of each driver and at 1 in a
second one (so both rails of each driver switch). Reported, in ps from the start of the EV ramp:
  evaluation: sel_fall10 = latest select rail falling through low_max x VDD,
              data_rise10 = earliest data rail rising through low_max x VDD,
              data_rise90 = latest data rail reaching high_min x VDD;
  pre-discharge: data_fall10 = latest data rail falling to low_max x VDD,
              sel_rise10 = earliest select rail rising through low_max x VDD,
              sel_rise90 = latest select rail reaching high_min x VDD;
  margins (spec [drivers]): eval = data_rise10 - sel_fall10, pre = sel_rise10 - data_fall10;
  swing: the rails at the end of each phase, as fractions of VDD.
ngspice runs one thread per deck (the kit's .spiceinit plus num_threads=1).
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from omtile import spec  # noqa: E402
from omtile.signoff import sim  # noqa: E402


def ports(netlist: Path, cell: str) -> list[str]:
    for ln in netlist.read_text().splitlines():
        t = ln.split()
        if len(t) > 2 and t[0].upper() == ".SUBCKT" and t[1] == cell:
            return t[2:]
    raise SystemExit(f"{netlist}: no subcircuit {cell}")


def schematic_copy(cdl: Path, out: Path) -> Path:
    """The CDL with its devices as subcircuit instances (the kit's MOS models are subcircuits)."""
    lines = [("X" + ln) if ln[:1] in "Mm" else ln for ln in cdl.read_text().splitlines()]
    out.write_text("\n".join(lines) + "\n")
    return out


def run(netlists: dict[str, Path], corner: str, run_dir: Path) -> dict:
    s = spec.load()
    dv, b, sw = s["drivers"], s["bench"], s["swing"]
    c = spec.corners()[corner]
    vdd = c["vdd"]
    ph = b["phase_ns"] * 1e-9
    tr = sim.ramp_s(b["input_slew_ps"])
    t_ev, t_pre, t_end = ph, 2 * ph, 3 * ph
    deck = sim.header(c, list(netlists.values()), f"driver study {corner}")
    deck += [f"VDD vdd 0 {vdd}", "VSS vss 0 0",
             f"VEV ev 0 PWL(0 0 {t_ev:.6e} 0 {t_ev + tr:.6e} {vdd} {t_pre:.6e} {vdd} {t_pre + tr:.6e} 0)",
             "VX0 x0 0 0", f"VX1 x1 0 {vdd}"]
    loads = {"select": dv["select_load_ff"], "data": dv["data_load_ff"]}
    y, yb = dv["outputs"]
    node = {}
    for kind in ("select", "data"):
        cell = dv[kind]
        pp = ports(netlists[kind], cell)
        for xv in (0, 1):
            n = f"{kind[0]}{xv}"
            conn = {dv["input"]: f"x{xv}", dv["phase"]: "ev", y: f"y_{n}", yb: f"yb_{n}", "VDD": "vdd", "VSS": "vss"}
            deck.append(f"X{n} " + " ".join(conn[q] for q in pp) + f" {cell}")
            deck += [f"CY{n} y_{n} 0 {loads[kind]}f", f"CB{n} yb_{n} 0 {loads[kind]}f"]
            node[n] = (f"y_{n}", f"yb_{n}")
    lo, hi = sw["low_max"] * vdd, sw["high_min"] * vdd
    m = []
    # evaluation: X=0 -> select Y falls, data Ybar rises; X=1 -> select Ybar falls, data Y rises
    m += [("es0", f"WHEN v(y_s0)={lo} FALL=1 TD={t_ev}"), ("es1", f"WHEN v(yb_s1)={lo} FALL=1 TD={t_ev}"),
          ("ed0", f"WHEN v(yb_d0)={lo} RISE=1 TD={t_ev}"), ("ed1", f"WHEN v(y_d1)={lo} RISE=1 TD={t_ev}"),
          ("ed0h", f"WHEN v(yb_d0)={hi} RISE=1 TD={t_ev}"), ("ed1h", f"WHEN v(y_d1)={hi} RISE=1 TD={t_ev}")]
    m += [("pd0", f"WHEN v(yb_d0)={lo} FALL=1 TD={t_pre}"), ("pd1", f"WHEN v(y_d1)={lo} FALL=1 TD={t_pre}"),
          ("ps0", f"WHEN v(y_s0)={lo} RISE=1 TD={t_pre}"), ("ps1", f"WHEN v(yb_s1)={lo} RISE=1 TD={t_pre}"),
          ("ps0h", f"WHEN v(y_s0)={hi} RISE=1 TD={t_pre}"), ("ps1h", f"WHEN v(yb_s1)={hi} RISE=1 TD={t_pre}")]
    smp = b["sample_steps_before_end"] * b["step_ps"] * 1e-12
    for n, (a, bb) in node.items():
        for tag, t in (("e", t_pre - smp), ("p", t_end - smp)):
            m += [(f"v{tag}{n}y", f"FIND v({a}) AT={t:.6e}"), (f"v{tag}{n}b", f"FIND v({bb}) AT={t:.6e}")]
    deck += [f".meas tran {k} {v}" for k, v in m]
    deck.append(f".tran {b['step_ps']}p {t_end:.6e} 0 {b['step_ps']}p")
    out = sim.ngspice(deck, run_dir, f"study_{corner}")
    r = sim.parse_meas(out, [k for k, _ in m])
    ps = 1e12
    res = {"sel_fall10": (max(r["es0"], r["es1"]) - t_ev) * ps,
           "data_rise10": (min(r["ed0"], r["ed1"]) - t_ev) * ps,
           "data_rise90": (max(r["ed0h"], r["ed1h"]) - t_ev) * ps,
           "data_fall10": (max(r["pd0"], r["pd1"]) - t_pre) * ps,
           "sel_rise10": (min(r["ps0"], r["ps1"]) - t_pre) * ps,
           "sel_rise90": (max(r["ps0h"], r["ps1h"]) - t_pre) * ps}
    res["margin_eval"] = res["data_rise10"] - res["sel_fall10"]
    res["margin_pre"] = res["sel_rise10"] - res["data_fall10"]
    res = {k: round(v, 1) for k, v in res.items()}
    # swing at the end of each phase (fractions of VDD): the rail that should be high, and low
    res["end_eval"] = {n: [round(r[f"ve{n}y"] / vdd, 4), round(r[f"ve{n}b"] / vdd, 4)] for n in node}
    res["end_pre"] = {n: [round(r[f"vp{n}y"] / vdd, 4), round(r[f"vp{n}b"] / vdd, 4)] for n in node}
    res["ev_50_ps"] = round(tr / 2 * ps, 1)
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build", type=Path, default=None, help="a flow build: use its extracted netlists")
    ap.add_argument("--run-dir", type=Path, default=ROOT / "build" / "driver_study")
    ap.add_argument("--json", type=Path, default=None)
    a = ap.parse_args(argv)
    dv = spec.load()["drivers"]
    a.run_dir.mkdir(parents=True, exist_ok=True)
    nets = {}
    for kind in ("select", "data"):
        cell = dv[kind]
        if a.build:
            nets[kind] = a.build.resolve() / "cells" / cell / "pex" / f"{cell}_pex.spice"
        else:
            nets[kind] = schematic_copy(ROOT / "cells" / cell / f"{cell}.cdl", a.run_dir / f"{cell}_sch.spice")
        if not nets[kind].exists():
            raise SystemExit(f"missing netlist {nets[kind]}")
    out = {"source": "extracted (" + str(a.build) + ")" if a.build else "schematic", "corners": {}}
    for c in spec.corners():
        out["corners"][c] = run(nets, c, a.run_dir / ("pex" if a.build else "sch") / c)
        r = out["corners"][c]
        print(f"{c:5s} eval: select fall 10% {r['sel_fall10']:6.1f}  data rise 10% {r['data_rise10']:6.1f}  "
              f"margin {r['margin_eval']:6.1f}  data rise 90% {r['data_rise90']:6.1f} | pre: data fall 10% "
              f"{r['data_fall10']:6.1f}  select rise 10% {r['sel_rise10']:6.1f}  margin {r['margin_pre']:6.1f}  "
              f"select rise 90% {r['sel_rise90']:6.1f}  (ps from the EV ramp start)")
    if a.json:
        a.json.write_text(json.dumps(out, indent=1) + "\n")
    bad = [c for c, r in out["corners"].items() if min(r["margin_eval"], r["margin_pre"]) < dv["edge_margin_min_ps"]]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
