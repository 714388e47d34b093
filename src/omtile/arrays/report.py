"""The functions of spec [reference] built as via-programmed array macros (R4, R5), side by side
with their Yosys/OpenROAD reference builds: `make arrays` (python -m omtile.arrays.report).

For each function of spec [reference] (parity5, parity8) the array command of arrays.via_array
runs in full into <build>/arrays/<id>/ (map, draw, kit DRC and LVS, klayout-pex and ngspice
against Icarus, the macro's views); a summary of every result (no per-vector rows: those stay in
<build>/arrays/<id>/<id>_array.json) goes to <build>/results/arrays.json with the run stamp, and
the datasheet's section of the arrays reads it beside <build>/results/reference.json (make
reference). Exit 0 when every array passes, 1 when one fails, 2 when one cannot run.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .. import runinfo, spec

STEP = "arrays"


def functions() -> list[dict]:
    return list(spec.load()["reference"]["functions"])


def summary(res: dict) -> dict:
    """The array result without its per-vector rows, with the figures of its Liberty."""
    import copy
    import json
    out = {k: copy.deepcopy(v) for k, v in res.items() if k != "sim"}
    if "sim" in res:
        sm = copy.deepcopy(res["sim"])
        for ps in ("measure", "check"):
            for c in sm.get(ps, {}).get("corners", {}).values():
                n = len(c.pop("rows", []))
                c["vectors_run"] = n
        out["sim"] = sm
    lb = res.get("liberty", {})
    if lb.get("result") and Path(lb["result"]).is_file():
        full = json.loads(Path(lb["result"]).read_text())
        out["liberty"]["corners"] = {
            c: {"resim": {k: x["resim"][k] for k in ("arc", "rows", "verdict")},
                "sta": x["sta"].get("verdict"), "read_back": x["read_back"],
                "setup_hold_ps": x["setup_hold_ps"], "pin_cap_ff": x["pin_cap_ff"]}
            for c, x in full.get("corners", {}).items()}
    return out


def run(fids: list[str], build: Path) -> dict:
    from ..mapping import MappingError
    from ..signoff.kit import SignoffError
    from . import via_array

    data = {"arrays": {}}
    for f in functions():
        if f["id"] not in fids:
            continue
        t0 = time.monotonic()
        out = (Path(build) / "arrays" / f["id"]).resolve()
        try:
            r = summary(via_array.run(f["expr"], f["order"], f["id"], out, simulate=True, liberty=True))
        except (via_array.ArrayError, SignoffError, MappingError, OSError) as ex:
            r = {"verdict": "error", "error": " ".join(str(ex).split())[:400]}
        r["wall_s"] = round(time.monotonic() - t0, 1)
        r["run"] = runinfo.stamp()
        data["arrays"][f["id"]] = r
    vs = [r["verdict"] for r in data["arrays"].values()]
    data["verdict"] = "error" if "error" in vs else ("fail" if "fail" in vs else "pass")
    runinfo.write_result(STEP, data, build)
    return data


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m omtile.arrays.report", description=__doc__.split("\n")[0])
    ap.add_argument("--func", action="append", help="a function id of spec [reference] (default: all)")
    ap.add_argument("--build", type=Path, default=runinfo.BUILD)
    a = ap.parse_args(argv)
    known = [f["id"] for f in functions()]
    fids = a.func or known
    bad = [f for f in fids if f not in known]
    if bad:
        print(f"arrays: not a function of spec [reference]: {', '.join(bad)}", file=sys.stderr)
        return 2
    data = run(fids, a.build)
    for f in fids:
        r = data["arrays"][f]
        if r["verdict"] == "error":
            print(f"{f}: cannot run: {r['error']}")
            continue
        lo = r["layout"]
        print(f"{f}: {r['verdict']}; {lo['rows']} x {lo['cols']} PLBs, {lo['width_um']:g} x {lo['height_um']:g} um; "
              f"DRC {r['drc']['verdict']}, LVS {r['lvs']['verdict']}"
              + (f"; re-simulation {r['sim']['verdict']}" if "sim" in r else "")
              + (f"; Liberty {r['liberty']['verdict']}" if "liberty" in r else "")
              + f"; {r['wall_s']} s (DRC {r['drc'].get('seconds')}, LVS {r['lvs'].get('seconds')}, LEF and pin access "
              f"{r.get('macro', {}).get('seconds')}, re-simulation {(r.get('sim') or {}).get('seconds')}, Liberty "
              f"{r.get('liberty', {}).get('seconds')})"
              + (f"; {'; '.join(r['causes'])[:600]}" if r.get("causes") else ""))
    print(f"{runinfo.result_path(STEP, a.build)}: {data['verdict']}")
    return {"pass": 0, "fail": 1}.get(data["verdict"], 2)


# ------------------------------------------------------------------------------------ datasheet

def _f(x, fmt="{:.0f}", none="-"):
    return fmt.format(x) if isinstance(x, (int, float)) else none


def section(build: Path) -> list[str]:
    """The datasheet's section of the array macros (markdown lines)."""
    L = ["## Via-programmed array macros (R4, R5)", ""]
    try:
        d = runinfo.read_result(STEP, build)
    except FileNotFoundError:
        return L + ["Not run in this build (`make arrays`).", ""]
    try:
        ref = runinfo.read_result("reference", build)["functions"]
    except FileNotFoundError:
        ref = {}
    s = spec.load()
    goal = s["array_sim"]["delay_ratio_goal"]
    arrays = d.get("arrays", {})
    L += ["Each function of spec [reference] mapped, drawn from its via map out of the signed-off leaves and signed "
          "off by `make arrays` (arrays.via_array for each, with --sim and --liberty; design note docs/array.md): "
          "kit DRC and LVS against the netlist written from the mapping, the LEF block and its pin access, "
          "klayout-pex and ngspice on every input vector against Icarus, the Liberty per corner. Area: the "
          "macro's SIZE (pin column, edge cells, drivers, PLBs). Beside it the same function built by Yosys and "
          "OpenROAD on sg13g2_stdcell (make reference, the section above): its routed cell area and its worst "
          "path at typ.", "",
          "| array | PLBs | drivers | size um | area um2 | reference cells um2 | area / reference | DRC | LVS | LEF, pin access | run |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for f, r in arrays.items():
        rs = runinfo.text(r.get("run", {}))
        if r.get("verdict") == "error":
            L.append(f"| {f} | cannot run: {r.get('error', '?')} |" + " |" * 9 + f" {rs} |")
            continue
        lo = r["layout"]
        area = lo["width_um"] * lo["height_um"]
        drivers = sum(len(rp["pairs"]) for rp in lo["row_plans"])
        ra = ref.get(f, {}).get("routed", {}).get("area_um2")
        mc = r.get("macro", {})
        pa = (mc.get("pin_access") or {}).get("pins", [])
        L.append(f"| {f} | {lo['rows'] * lo['cols']} | {drivers} | {lo['width_um']:.2f} x {lo['height_um']:.2f} | "
                 f"{area:.1f} | {_f(ra, '{:.2f}', 'not run')} | {_f(area / ra if ra else None, '{:.1f}')} | "
                 f"{r['drc']['verdict']} ({r['drc']['violations']}) | {r['lvs']['verdict']} | "
                 f"{mc.get('verdict', 'not run')} ({sum(1 for x in pa if x.get('verdict') == 'pass')} of {len(pa)} runs) | {rs} |")
    L += ["", "Re-simulation (the checking pass: every vector at the phases derived from the measuring pass at "
          f"{s['array_sim']['derive_corner']}, worst figure x (1 + {s['array_sim']['margin']:g}), rounded up to "
          f"{s['array_sim']['phase_grid_ns']:g} ns). Evaluation delay: EV at 0.5 VDD to the rising rail at 0.5 VDD, "
          f"bench load {s['bench']['load_ff']:g} fF; worst (greatest) over the vectors with the vector, least; "
          "time to swing: to 0.9 VDD; pre-discharge: EV falling to the rail below 0.1 VDD. Ratio: the worst "
          f"evaluation delay at typ over the reference's worst path at typ (goal: at most {goal:g}). The run of the "
          "first table.", "",
          "| array | shortest safe phases pre / eval ns | corner | agree | evaluation delay worst (vector) / least ps | to swing ps | "
          "pre-discharge ps | delay / reference | E per cycle fJ mean | NED / NSD per cycle | NED pre / eval |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for f, r in arrays.items():
        sm = r.get("sim")
        if not sm:
            continue
        ph = sm.get("phases", {})
        phs = f"{ph['pre_ns']:g} / {ph['ev_ns']:g}" if ph.get("derived") else "not derived"
        rd = ref.get(f, {}).get("delay", {}).get("typ", {}).get("delay_ps")
        for cn, c in sm.get("check", {}).get("corners", {}).items():
            fg, en = c.get("figures", {}), c.get("energy_fj", {})
            ed, sw, pd = fg.get("eval_delay_ps") or {}, fg.get("swing_ps") or {}, fg.get("pre_discharge_ps") or {}
            ratio = ed.get("worst") / rd if (cn == "typ" and rd and ed.get("worst")) else None
            cyc, pre, ev = en.get("cycle", {}), en.get("pre", {}), en.get("eval", {})
            L.append(f"| {f} | {phs} | {cn} | {c.get('agree')} of {c.get('vectors_run')} | {_f(ed.get('worst'))} "
                     f"({ed.get('worst_at', '?')}) / {_f(ed.get('least'))} | {_f(sw.get('worst'))} | {_f(pd.get('worst'))} | "
                     f"{_f(ratio, '{:.1f}')} | {_f(cyc.get('mean'), '{:.1f}')} | "
                     f"{_f(100 * cyc['ned'] if 'ned' in cyc else None, '{:.1f}')} % / {_f(100 * cyc['nsd'] if 'nsd' in cyc else None, '{:.2f}')} % | "
                     f"{_f(100 * pre['ned'] if 'ned' in pre else None, '{:.1f}')} % / {_f(100 * ev['ned'] if 'ned' in ev else None, '{:.1f}')} % |")
    L += ["", f"O/Obar extracted capacitance of each output pair (klayout-pex, per-net totals), against spec "
          f"[array_sim] balance_rel = {s['array_sim']['balance_rel']:g} (a miss is listed, not failed):", ""]
    for f, r in arrays.items():
        b = (r.get("sim") or {}).get("balance")
        if b:
            mis = b.get("misses", [])
            L.append(f"- {f}: " + ("; ".join(m["text"] for m in mis) if mis else f"within {b.get('limit')}")
                     + f" ({_f(b.get('limit'), '{:g}')} limit)")
    L += ["", "Liberty (one file per corner, characterised on the extraction at the longer of each derived phase and "
          "spec [macro_liberty]'s; arcs EV rising / falling to each output rail, setup to EV rising and hold to EV "
          "falling of each input, pin capacitance; the run of the first table). The separate bench re-simulates "
          "one arc; OpenSTA reads the file without a warning and times the macro.", "",
          "| array | corner | re-simulated arc: .lib / bench ps | setup ps (least .. greatest) | hold ps (least .. greatest) | "
          "input C fF | EV C fF | OpenSTA |", "|---|---|---|---|---|---|---|---|"]
    for f, r in arrays.items():
        lb = r.get("liberty", {})
        if not lb:
            continue
        if not lb.get("corners"):
            L.append(f"| {f} | - | {lb.get('verdict', 'not run')}: {'; '.join(lb.get('problems', []))[:200]} | | | | | |")
            continue
        for cn, c in lb["corners"].items():
            row = c["resim"]["rows"].get("cell_rise", {})
            sh = c["setup_hold_ps"]
            su = [v for x in sh.values() for k, e in x.items() if k.startswith("setup") for v in e.values()]
            ho = [v for x in sh.values() for k, e in x.items() if k.startswith("hold") for v in e.values()]
            caps = c["pin_cap_ff"]
            ev = {k: v for k, v in caps.items() if k == s["array_layout"]["phase_pin"]}
            ins = [v for k, v in caps.items() if k not in ev]
            L.append(f"| {f} | {cn} | {c['resim']['arc']} cell_rise {_f(row.get('lib_ps'), '{:.1f}')} / "
                     f"{_f(row.get('sim_ps'), '{:.1f}')} ({c['resim']['verdict']}) | "
                     f"{_f(min(su) if su else None)} .. {_f(max(su) if su else None)} | "
                     f"{_f(min(ho) if ho else None)} .. {_f(max(ho) if ho else None)} | "
                     f"{_f(min(ins) if ins else None, '{:.2f}')} .. {_f(max(ins) if ins else None, '{:.2f}')} | "
                     f"{_f(next(iter(ev.values()), None), '{:.1f}')} | {c['sta']} |")
    L += ["", "What the timing model leaves out: EV is the only clock and every output arc starts at one of its "
          "edges; the inputs have no arc to the outputs (a change during evaluation is forbidden by the hold, "
          "not timed); the delays are the largest over the vectors characterised (spec [macro_liberty] "
          "vectors_per_rail a rail, named in each file), other vectors are not covered; setup and hold are "
          "scalars at one EV slew, one load and one vector pair per input edge; the phases are fixed (the "
          "longer of the derived ones and the spec's); the output transitions (an RC ladder of pass gates) "
          "are past the cells' max_transition, so a cell the macro drives is read past its tables; no "
          "internal power, leakage, noise or crosstalk; nominal BEOL extraction only.", ""]
    L += ["Wall time of each step (s; a benchmark, not a gate):", "",
          "| array | DRC | LVS | LEF and pin access | extraction | measuring pass | checking pass | Liberty | whole |",
          "|---|---|---|---|---|---|---|---|---|"]
    for f, r in arrays.items():
        if r.get("verdict") == "error":
            continue
        st = (r.get("sim") or {}).get("seconds", {})
        L.append(f"| {f} | {_f(r['drc'].get('seconds'), '{:.0f}')} | {_f(r['lvs'].get('seconds'), '{:.0f}')} | "
                 f"{_f(r.get('macro', {}).get('seconds'), '{:.0f}')} | {_f(st.get('extraction'), '{:.0f}')} | "
                 f"{_f(st.get('measure'), '{:.0f}')} | {_f(st.get('check'), '{:.0f}')} | "
                 f"{_f(r.get('liberty', {}).get('seconds'), '{:.0f}')} | {_f(r.get('wall_s'), '{:.0f}')} |")
    L.append("")
    return L


if __name__ == "__main__":
    sys.exit(main())
