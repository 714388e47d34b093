"""The chain report of one cell (a report: its figures never fail CI; the step fails only when it
cannot run: a tool, file or figure missing, an OpenSTA warning, a crash).

Chains of 1, 2, 4 and 8 cells in series on one path (the cell table's `chain`: pin -> out of one
cell drives pin of the next, pin_bar -> out_bar likewise; the other inputs held; the spec's
[chain] table: lengths, corners, load, slew, times, driver), with the kit's driver cell
(sg13g2_buf_1) in front of the first pin and another in front of the first pin_bar, or from an
ideal source; a load on the end of each rail; at each corner of the table. A cell whose table
has no `chain` has no chain report (the flow writes n/a).

* ngspice on the extracted cell netlist (the pex step) and the kit's SPICE of the driver where it
  lies in the kit: delay from the source (the driver's input) at 50 % to the chain end at 50 %,
  input rising (rise) and falling (fall); pin_bar gets the complement of pin.
* OpenSTA on the committed Liberty of the cell and the kit's Liberty of the same corner (for the
  driver): a structural Verilog of the same chain, set_input_transition = the source's 20-80 %
  slew, set_load = the end load, the selects and held data inputs by set_case_analysis; the
  arrival at the chain end.

The Liberty's own table for the one-cell check is read with the views module's reader
(liberty-parser, views.arc_delays_ps), the same one that writes the specify block.

Where STA and ngspice differ by more than the spec's chain_sta_rel (of the ngspice figure, either
edge), the chain is a row of the list of unmet figures (docs/unmet.toml) with both numbers.

Independent check of the bench: the one-cell, ideal-source ngspice figure agrees with the
Liberty's own table, interpolated at the same slew and load, within the spec's resim limits.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import runinfo, spec, tech
from . import sim, views
from .kit import SignoffError
from .sta import DONE, judge as sta_judge, run_sta

SOURCES = ("buf", "ideal")       # driver cell in front of the chain, or the ideal source


def params(cell_table: dict) -> dict:
    """The spec's [chain] table with the cell's own path: {..., "cell", "path", "hold"}."""
    own = cell_table.get("chain")
    if not own:
        raise SignoffError(f"cell table of {cell_table.get('name')} has no chain path")
    missing = [k for k in ("pin", "out", "pin_bar", "out_bar", "hold") if k not in own]
    if missing:
        raise SignoffError(f"cell table of {cell_table['name']}: chain lacks {missing}")
    d = cell_table["directions"]
    for k in ("pin", "pin_bar", *own["hold"]):
        q = own.get(k, k)
        if d.get(q) != "input":
            raise SignoffError(f"cell table of {cell_table['name']}: chain {k} = {q} is not an input")
    for k in ("out", "out_bar"):
        if d.get(own[k]) != "output":
            raise SignoffError(f"cell table of {cell_table['name']}: chain {k} = {own[k]} is not an output")
    return {**spec.load()["chain"], "cell": cell_table["name"],
            "path": {k: own[k] for k in ("pin", "out", "pin_bar", "out_bar")}, "hold": dict(own["hold"])}


def driver_spice() -> Path:
    """The kit's SPICE of the standard cells (devices as the kit's ngspice subcircuits)."""
    d = tech.stdcell_dir()
    k = spec.load()["kit"]["stdcell_lib"]
    for p in (d / "spice" / f"{k}.spice", d / "cdl" / f"{k}.cdl"):
        if p.exists():
            return p
    raise SignoffError(f"kit SPICE of {k} missing under {d}/spice and {d}/cdl")


def tag(source: str, n: int) -> str:
    return f"{source}{n}"


def row_id(cell: str, source: str, n: int, corner: str) -> str:
    return f"chain-{cell}-{source}-{n}-{corner}"


# ------------------------------------------------------------------------------ ngspice

def _times(p: dict) -> tuple[float, float, float]:
    """(rise start, fall start, stop) in s."""
    e = p["edge_ns"] * 1e-9
    t_r = p["start_ns"] * 1e-9
    return t_r, t_r + e, t_r + 2 * e


def spice_deck(netlist: Path, cell_table: dict, corner_name: str,
               chains: list[tuple[str, int]]) -> tuple[list[str], list[str]]:
    """One deck holding several independent chains (source, length); measurement names."""
    p = params(cell_table)
    cell = cell_table["name"]
    corner = spec.corners()[corner_name]
    vdd = corner["vdd"]
    path, hold = p["path"], p["hold"]
    vdd_port, vss_port = p["supplies"]
    ports = sim.subckt_ports(netlist, cell)
    includes = [netlist]
    drv = p["driver"]
    if any(s == "buf" for s, _ in chains):
        dsp = driver_spice()
        includes.append(dsp)
        dports = sim.subckt_ports(dsp, drv["cell"])
    deck = sim.header(corner, includes, f"chain report {cell} {corner['lib']}")
    deck += ["VDD vdd 0 " + f"{vdd}", "VSS vss 0 0"]
    for h, lv in hold.items():
        deck.append(f"VH{h} hold_{h} 0 {vdd * lv}")
    t_r, t_f, t_stop = _times(p)
    ramp = sim.ramp_s(p["input_slew_ps"])
    up = sim.pwl([(0, 0), (t_r, vdd), (t_f, 0)], ramp)
    down = sim.pwl([(0, vdd), (t_r, 0), (t_f, vdd)], ramp)
    half = spec.load()["bench"]["delay_th"] * vdd
    names = []
    for source, n in chains:
        t = tag(source, n)
        deck += [f"VIN{t} in_{t} 0 {up}", f"VINB{t} inb_{t} 0 {down}"]
        if source == "buf":
            for src, dst, k in ((f"in_{t}", f"a0_{t}", "a"), (f"inb_{t}", f"ab0_{t}", "b")):
                conn = {drv["in"]: src, drv["out"]: dst, vdd_port: "vdd", vss_port: "vss"}
                deck.append(sim.instance(f"D{k}{t}", drv["cell"], dports, conn))
        else:
            deck += [f"VA0{t} a0_{t} in_{t} 0", f"VAB0{t} ab0_{t} inb_{t} 0"]
        for k in range(1, n + 1):
            conn = {path["pin"]: f"a{k - 1}_{t}", path["pin_bar"]: f"ab{k - 1}_{t}",
                    path["out"]: f"a{k}_{t}", path["out_bar"]: f"ab{k}_{t}",
                    vdd_port: "vdd", vss_port: "vss"}
            conn.update({h: f"hold_{h}" for h in hold})
            deck.append(sim.instance(f"P{k}{t}", cell, ports, conn))
        deck += [f"CL{t} a{n}_{t} 0 {p['load_ff']}f", f"CLB{t} ab{n}_{t} 0 {p['load_ff']}f"]
        deck += [
            f".meas tran dr_{t} TRIG v(in_{t}) VAL={half} RISE=1 TARG v(a{n}_{t}) VAL={half} RISE=1",
            f".meas tran df_{t} TRIG v(in_{t}) VAL={half} FALL=1 TARG v(a{n}_{t}) VAL={half} FALL=1",
            # the complement rail's end, for the record
            f".meas tran dbr_{t} TRIG v(inb_{t}) VAL={half} RISE=1 TARG v(ab{n}_{t}) VAL={half} RISE=1",
            f".meas tran dbf_{t} TRIG v(inb_{t}) VAL={half} FALL=1 TARG v(ab{n}_{t}) VAL={half} FALL=1",
        ]
        names += [f"dr_{t}", f"df_{t}", f"dbr_{t}", f"dbf_{t}"]
        if source == "buf":   # the cells' part: from the driver's output to the chain end
            deck += [
                f".meas tran sr_{t} TRIG v(a0_{t}) VAL={half} RISE=1 TARG v(a{n}_{t}) VAL={half} RISE=1",
                f".meas tran sf_{t} TRIG v(a0_{t}) VAL={half} FALL=1 TARG v(a{n}_{t}) VAL={half} FALL=1"]
            names += [f"sr_{t}", f"sf_{t}"]
    step = spec.load()["bench"]["step_ps"]
    deck.append(f".tran {step}p {t_stop:.6e} 0 {step}p")
    return deck, names


def _spice_job(job) -> dict:
    netlist, cell_table, corner_name, chains, run_dir, name = job
    deck, names = spice_deck(Path(netlist), cell_table, corner_name, chains)
    out = sim.ngspice(deck, Path(run_dir), name)
    m = sim.parse_meas(out, names)
    res = {}
    for source, n in chains:
        t = tag(source, n)
        res[t] = {"rise": m[f"dr_{t}"] * 1e12, "fall": m[f"df_{t}"] * 1e12,
                  "bar_rise": m[f"dbr_{t}"] * 1e12, "bar_fall": m[f"dbf_{t}"] * 1e12}
        if source == "buf":
            res[t].update({"cells_rise": m[f"sr_{t}"] * 1e12, "cells_fall": m[f"sf_{t}"] * 1e12})
        for k, v in res[t].items():
            if not v > 0:
                raise SignoffError(f"chain {t} {corner_name}: non-positive ngspice delay {k} = {v} ps")
    return res


def spice_delays(netlist: Path, cell_table: dict, corners: list[str], lengths: list[int],
                 sources: tuple[str, ...], run_dir: Path) -> dict:
    """{corner: {tag: {"rise", "fall", ...}}} in ps; one deck per corner and source."""
    jobs = [(str(netlist), cell_table, c, [(s, n) for n in lengths], str(run_dir / c), f"chain_{c}_{s}")
            for c in corners for s in sources]
    outs = sim.parallel(jobs, _spice_job, workers=len(corners))   # one ngspice per corner at a time
    res: dict = {c: {} for c in corners}
    for j, o in zip(jobs, outs):
        res[j[2]].update(o)
    return res


# ------------------------------------------------------------------------------ OpenSTA

def chain_verilog(cell_table: dict, source: str, n: int, top: str) -> str:
    """A structural Verilog of one chain: ports in, inb, the held inputs, out, outb."""
    p = params(cell_table)
    path, hold, drv = p["path"], p["hold"], p["driver"]
    cell = cell_table["name"]
    ins = ["chain_in", "chain_inb", *hold]
    outs = ["chain_out", "chain_outb"]
    lines = [f"// chain of {n} {cell} ({source} source), written by omtile.signoff.chain",
             f"module {top} ({', '.join(ins + outs)});",
             f"  input {', '.join(ins)};", f"  output {', '.join(outs)};"]
    a = [f"a{k}" for k in range(n + 1)]
    b = [f"ab{k}" for k in range(n + 1)]
    a[n], b[n] = "chain_out", "chain_outb"
    if source == "ideal":
        a[0], b[0] = "chain_in", "chain_inb"
    wires = [w for w in a + b if not w.startswith("chain_")]
    if wires:
        lines.append(f"  wire {', '.join(wires)};")
    if source == "buf":
        lines.append(f"  {drv['cell']} drv_a (.{drv['in']}(chain_in), .{drv['out']}({a[0]}));")
        lines.append(f"  {drv['cell']} drv_b (.{drv['in']}(chain_inb), .{drv['out']}({b[0]}));")
    for k in range(1, n + 1):
        conn = {path["pin"]: a[k - 1], path["pin_bar"]: b[k - 1], path["out"]: a[k], path["out_bar"]: b[k]}
        conn.update({h: h for h in hold})
        lines.append(f"  {cell} u{k} (" + ", ".join(f".{q}({w})" for q, w in conn.items()) + ");")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def sta_script(libs: list[Path], verilog: Path, top: str, p: dict) -> str:
    lines = [f"read_liberty {{{q.resolve()}}}" for q in libs]
    lines += [f"read_verilog {{{verilog.resolve()}}}", f"link_design {top}",
              "set_cmd_units -time ps -capacitance fF",
              f"set_input_transition {p['input_slew_ps']} [get_ports {{chain_in chain_inb}}]",
              f"set_load {p['load_ff']} [get_ports {{chain_out chain_outb}}]"]
    for h, lv in p["hold"].items():
        if lv not in (0, 1):
            raise SignoffError(f"chain hold level {h} = {lv}: STA takes 0 or 1")
        lines.append(f"set_case_analysis {int(lv)} [get_ports {{{h}}}]")
    for edge in ("rise", "fall"):
        lines.append(f'puts "omtile-chain {edge}"')
        lines.append(f"report_checks -unconstrained -{edge}_from [get_ports chain_in] "
                     f"-to [get_ports chain_out] -digits 4")
    lines.append(f'puts "{DONE}"')
    return "\n".join(lines) + "\n"


_ARR = re.compile(r"^\s*([-+]?[0-9.]+)\s+data arrival time\s*$")
_END = re.compile(r"^\s*[-+]?[0-9.]+\s+[-+]?[0-9.]+\s+([\^v])\s+chain_out\s+\(out\)\s*$")


def parse_sta(text: str, what: str, driver_out: str) -> dict:
    """{"rise", "fall"} arrival (ps) at chain_out; any warning, error or unread report raises.
    driver_out: the driver cell's output pin (the cells' part starts there)."""
    j = sta_judge(0, text, [], what)     # the exit code is judged by the caller
    if j["problems"]:
        raise SignoffError("; ".join(j["problems"]))
    out = {}
    sec = None
    body: dict[str, list[str]] = {}
    for ln in text.partition("\n--- stderr ---\n")[0].splitlines():
        s = ln.strip()
        if s.startswith("omtile-chain "):
            sec = s.split()[1]
            body[sec] = []
        elif s == DONE:
            sec = None
        elif sec:
            body[sec].append(ln)
    for edge, mark in (("rise", "^"), ("fall", "v")):
        lines = body.get(edge)
        if lines is None:
            raise SignoffError(f"{what}: no {edge} report")
        arr = [float(m.group(1)) for m in map(_ARR.match, lines) if m]
        ends = [m.group(1) for m in map(_END.match, lines) if m]
        if len(arr) != 1 or len(ends) != 1:
            raise SignoffError(f"{what}: {edge} report unreadable (arrival lines {arr}, end lines {ends})")
        if ends[0] != mark:
            raise SignoffError(f"{what}: input {edge} arrives at the chain end as {ends[0]!r}")
        out[edge] = arr[0]
        pat = re.compile(r"^\s*[-+]?[0-9.]+\s+([-+]?[0-9.]+)\s+([\^v])\s+drv_a/"
                         + re.escape(driver_out) + r"\s+\(\S+\)\s*$")
        drv = [m for m in map(pat.match, lines) if m]
        if drv:   # the cells' part: the arrival at the chain end minus that at the driver output
            if len(drv) != 1 or drv[0].group(2) != mark:
                raise SignoffError(f"{what}: {edge} report: driver output lines unreadable")
            out[f"cells_{edge}"] = arr[0] - float(drv[0].group(1))
    return out


def sta_delays(cell_table: dict, cell_dir: Path, corners: list[str], lengths: list[int],
               sources: tuple[str, ...], run_dir: Path, libs: dict[str, Path] | None = None) -> dict:
    """{corner: {tag: {"rise", "fall"}}} arrival in ps; `libs` overrides the cell's Liberty per
    corner (tests)."""
    from .kit import kit_liberty
    cell = cell_table["name"]
    p = params(cell_table)
    res: dict = {}
    for c in corners:
        lib = (libs or {}).get(c) or cell_dir / f"{cell}_{spec.corners()[c]['liberty']}.lib"
        if not lib.exists():
            raise SignoffError(f"committed Liberty missing: {lib}")
        res[c] = {}
        for s in sources:
            for n in lengths:
                t = tag(s, n)
                top = f"chain_{t}"
                d = run_dir / c
                d.mkdir(parents=True, exist_ok=True)
                v = d / f"{top}.v"
                v.write_text(chain_verilog(cell_table, s, n, top))
                code, text = run_sta(sta_script([kit_liberty(c), lib], v, top, p), d, top)
                if code != 0:
                    raise SignoffError(f"OpenSTA exit {code} on {d / (top + '.tcl')}")
                res[c][t] = parse_sta(text, f"{d / top}.log", p["driver"]["out"])
    return res


# ------------------------------------------------------------------------------ judging

def rel(sta_ps: float, spice_ps: float) -> float:
    return (sta_ps - spice_ps) / spice_ps


def compare(spice_d: dict, sta_d: dict, limit: float, cell: str) -> list[dict]:
    """One row per (corner, source, length): both figures, relative differences, within."""
    rows = []
    for c in spice_d:
        for t, sp in spice_d[c].items():
            st = sta_d[c][t]
            source = t.rstrip("0123456789")
            n = int(t[len(source):])
            r = {e: rel(st[e], sp[e]) for e in ("rise", "fall")}
            rows.append({"id": row_id(cell, source, n, c), "corner": c, "source": source, "length": n,
                         "ngspice_ps": {e: round(sp[e], 1) for e in ("rise", "fall")},
                         "sta_ps": {e: round(st[e], 1) for e in ("rise", "fall")},
                         "rel": {e: round(v, 4) for e, v in r.items()},
                         "within": all(abs(v) <= limit for v in r.values())})
            if "cells_rise" in sp and "cells_rise" in st:   # the cells' part after the driver
                rows[-1]["cells_ps"] = {"ngspice": {e: round(sp[f"cells_{e}"], 1) for e in ("rise", "fall")},
                                        "sta": {e: round(st[f"cells_{e}"], 1) for e in ("rise", "fall")}}
    rows.sort(key=lambda r: (r["source"], list(spice_d).index(r["corner"]), r["length"]))
    return rows


def liberty_delay_ps(lib_path: Path, pin: str, out: str, when: str | None, slew_ps: float,
                     load_ff: float) -> dict:
    """The Liberty's own cell_rise / cell_fall of pin -> out (the timing group with that when, if
    the arc has several) at (slew, load), interpolated; read with views.arc_delays_ps."""
    try:
        _name, arcs = views.arc_delays_ps(lib_path, slew_ps, load_ff)
    except views.ViewError as ex:
        raise SignoffError(str(ex)) from None
    found = [a for a in arcs if a[0] == pin and a[1] == out and (not a[2] or a[2] == when)]
    if len(found) != 1:
        raise SignoffError(f"{lib_path}: {len(found)} timing groups for {pin} -> {out} when {when!r} (need one)")
    return {"rise": found[0][3], "fall": found[0][4]}


def _path_when(cell_table: dict, pin: str, out: str) -> str | None:
    """The `when` of the cell table's arc pin -> out that the chain's held levels select."""
    hold = params(cell_table)["hold"]
    for a in cell_table.get("arcs", []):
        if a["related"] == pin and a["out"] == out and all(hold.get(k) == v for k, v in a["hold"].items()):
            return a["when"]
    raise SignoffError(f"cell table of {cell_table['name']}: no arc {pin} -> {out} with the chain's held levels")


def liberty_check(spice_one: dict, lib_path: Path, cell_table: dict) -> dict:
    """The one-cell ideal-source ngspice delays against the Liberty table at the same slew and
    load, within the spec's resim limits (max of rel x table and abs), for rise and fall."""
    p, lim = params(cell_table), spec.limits()
    pin, out = p["path"]["pin"], p["path"]["out"]
    lib_d = liberty_delay_ps(lib_path, pin, out, _path_when(cell_table, pin, out), p["input_slew_ps"], p["load_ff"])
    rows, ok = {}, True
    for e in ("rise", "fall"):
        tol = max(lim["resim_rel"] * abs(lib_d[e]), lim["resim_abs_ps"])
        good = abs(spice_one[e] - lib_d[e]) <= tol
        rows[e] = {"ngspice_ps": round(spice_one[e], 2), "liberty_ps": round(lib_d[e], 2),
                   "tol_ps": round(tol, 2), "ok": good}
        ok = ok and good
    return {"verdict": "pass" if ok else "fail", "liberty": str(lib_path), **rows}


# ------------------------------------------------------------------------------ the report

def table_md(rows: list[dict], limit: float, run: dict, p: dict) -> str:
    drv = p["driver"]["cell"]
    head = (f"Chains of {p['cell']} in series on the {p['path']['pin']} -> {p['path']['out']} path "
            f"({p['path']['pin_bar']} -> {p['path']['out_bar']} likewise, driven with the complement; "
            f"held: " + ", ".join(f"{k} = {v}" for k, v in p["hold"].items()) + "), "
            f"{p['load_ff']:g} fF at the end of each rail, input slew {p['input_slew_ps']:g} ps (20-80 %). "
            f"Source: a kit {drv} in front of each rail (delay from its input), or an ideal source. "
            f"ngspice on the extracted netlist against OpenSTA on the committed Liberty (and the kit "
            f"Liberty for {drv}); diff = (STA - ngspice) / ngspice; a diff past {100 * limit:.0f} % "
            f"is a row of the list of unmet figures. A report: these figures never fail CI; the step "
            f"fails only when it cannot run.\n\n"
            f"Run: `{run['command']}`, commit {run['commit']}, {run['date']}, {run['where']}.\n\n")
    t = ["| source | corner | cells | ngspice rise ps | STA rise ps | diff rise | ngspice fall ps | "
         "STA fall ps | diff fall | within |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        src = drv if r["source"] == "buf" else "ideal"
        t.append(f"| {src} | {r['corner']} | {r['length']} | {r['ngspice_ps']['rise']:.1f} | "
                 f"{r['sta_ps']['rise']:.1f} | {100 * r['rel']['rise']:+.0f} % | "
                 f"{r['ngspice_ps']['fall']:.1f} | {r['sta_ps']['fall']:.1f} | "
                 f"{100 * r['rel']['fall']:+.0f} % | {'yes' if r['within'] else 'no'} |")
    cells = [r for r in rows if "cells_ps" in r]
    if cells:
        t += ["", f"The cells' part of the {drv} rows (from the {drv} output at 50 % to the chain end; "
              f"STA: the arrival at the end minus that at the {drv} output):", "",
              "| corner | cells | ngspice rise ps | STA rise ps | ngspice fall ps | STA fall ps |",
              "|---|---|---|---|---|---|"]
        for r in cells:
            c = r["cells_ps"]
            t.append(f"| {r['corner']} | {r['length']} | {c['ngspice']['rise']:.1f} | {c['sta']['rise']:.1f} | "
                     f"{c['ngspice']['fall']:.1f} | {c['sta']['fall']:.1f} |")
    return head + "\n".join(t) + "\n"


def unmet_rows_toml(rows: list[dict], limit: float, cell: str, driver: str) -> str:
    """The rows of docs/unmet.toml for the chains past the limit, with both numbers."""
    out = []
    for r in rows:
        if r["within"]:
            continue
        src = f"a kit {driver} in front" if r["source"] == "buf" else "an ideal source"
        out += ["[[row]]", f'id = "{r["id"]}"',
                f'what = "Chain of {r["length"]} {cell} in series ({src}, {r["corner"]}): '
                f'STA within {100 * limit:.0f} % of ngspice on the extracted netlist"',
                f'reason = "ngspice {r["ngspice_ps"]["rise"]:.1f} / {r["ngspice_ps"]["fall"]:.1f} ps '
                f'(rise / fall) against OpenSTA {r["sta_ps"]["rise"]:.1f} / {r["sta_ps"]["fall"]:.1f} ps '
                f'({100 * r["rel"]["rise"]:+.0f} / {100 * r["rel"]["fall"]:+.0f} %). STA adds one NLDM table per '
                f'stage, each characterised from an ideal source, and loads each stage with the next data '
                f'pin capacitance (path ON), while the driver of a pass cell charges everything behind it '
                f'through the pass devices (an RC ladder); the tables are not tuned to hide it"', ""]
    return "\n".join(out)


def report(cell_table: dict, netlist: Path, cell_dir: Path, run_dir: Path) -> dict:
    """The chain report of one cell: verdict "report" whenever it ran (its figures never fail
    CI); any failure to run raises (the flow's verdict is then "error")."""
    p = params(cell_table)
    cell = cell_table["name"]
    limit = spec.limits()["chain_sta_rel"]
    corners, lengths = p["corners"], p["lengths"]
    if 1 not in lengths:
        raise SignoffError("the chain lengths hold no single cell for the Liberty check")
    sp = spice_delays(netlist, cell_table, corners, lengths, SOURCES, run_dir / "ngspice")
    st = sta_delays(cell_table, cell_dir, corners, lengths, SOURCES, run_dir / "sta")
    rows = compare(sp, st, limit, cell)
    checks = {}
    for c in corners:
        lib = cell_dir / f"{cell}_{spec.corners()[c]['liberty']}.lib"
        checks[c] = liberty_check(sp[c][tag("ideal", 1)], lib, cell_table)
    run = runinfo.stamp()
    return {"verdict": "report", "report": "a report: its figures never fail CI; it fails only when it cannot run",
            "cell": cell, "driver": p["driver"]["cell"],
            "limit_rel": limit, "rows": rows, "misses": [r["id"] for r in rows if not r["within"]],
            "liberty_check": checks, "ngspice_ps": sp, "sta_ps": st, "run": run,
            "table_md": table_md(rows, limit, run, p)}


def main(argv=None) -> int:
    """python -m omtile.signoff.chain BUILD: print the unmet rows of each cell's chain report
    (BUILD/results/<cell>/chain.json, every cell of the spec's table that has one)."""
    import argparse
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("build", type=Path)
    a = ap.parse_args(argv)
    found = 0
    for cell, ct in spec.cells().items():
        if not ct.get("chain"):
            continue
        d = runinfo.read_result("chain", a.build, cell)
        if d.get("verdict") != "report":
            raise SystemExit(f"chain report of {cell}: verdict {d.get('verdict')}: {d.get('error', '')}")
        print(unmet_rows_toml(d["rows"], d["limit_rel"], cell, d["driver"]))
        found += 1
    if not found:
        raise SystemExit("no cell of the spec's table has a chain path")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
