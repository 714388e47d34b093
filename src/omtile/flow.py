"""The sign-off of every cell of the spec's cell table, one step per Makefile target.

    python -m omtile.flow all                        # every step on every cell, then the datasheet
    python -m omtile.flow all --cell NAME            # every step on one cell of the table
    python -m omtile.flow drc lvs --build DIR        # selected steps, every cell, another build folder
    python -m omtile.flow list                       # the cells of the table and their steps

A cell is its table in the spec ([cells.<name>]: generator, ports, pairs, protocol, swing or DC
test, arcs) and its folder cells/<name>/ (schematic, Verilog model, LEF, Liberty). Each step of
a cell works in build/cells/<cell>/ and writes build/results/<cell>/<step>.json with its verdict
("pass", "fail", "error", or "n/a" when the cell's table gives the step nothing to check, e.g.
no arcs to characterise; the chain step is a report, whose verdict is "report" whenever it ran
and "error" when it could not) and its wall time; the run prints each step's time (a benchmark,
not a gate). The exit code is 1 when any gate failed or any step could not run.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import importlib
import json
import re
import shutil
import sys
import threading
import time
import traceback
from pathlib import Path

from . import runinfo, spec
from .signoff.kit import SignoffError

ROOT = spec.ROOT
STEPS = ["gds", "drc", "lvs", "pinaccess", "pex", "sim", "char", "views", "sta", "xcheck", "xor", "balance",
         "compare", "chain"]
GATES = ["drc", "lvs", "pinaccess", "sim", "char", "views", "sta", "xcheck", "xor", "balance", "compare"]
NA = "n/a"
REPORT = "report"        # the verdict of a report (chain): its figures never fail CI
# The steps that span several cells of the table, run once after every cell's own steps (only
# when the run covers the whole table); their work in build/cells/tile/, their results in
# build/results/tile/<step>.json:
#   mixed   the mixed tile of the leaves (edges, drivers, PLBs in the array's placements):
#           kit DRC and LVS against a netlist that instantiates the cells by position
#   energy  the drivers' per-cycle supply charge and edge-order margins, and the PLB's per-cycle
#           energy over every (previous, current) evaluation code, driven by the drivers
TILE = "tile"
TILE_STEPS = ["mixed", "energy"]


def cell_names(cell: str | None = None) -> list[str]:
    """The cells a run covers: the one named (it must be in the table) or every cell of it."""
    names = list(spec.cells())
    if cell is None:
        return names
    if cell not in names:
        raise KeyError(f"cell {cell} is not in the spec's cell table ({names})")
    return [cell]


def not_applicable(step: str, p: dict) -> str | None:
    """Why the cell's table gives this step nothing to check (None when it applies)."""
    if step in ("char", "xcheck", "sta") and not p.get("arcs"):
        return "the cell's table lists no arcs"
    if step == "pinaccess" and not spec.signal_ports(p):
        return "the cell has no signal pins (supplies only)"
    if step == "chain" and not p.get("chain"):
        return "the cell's table gives no chain path"
    if step == "balance" and not p.get("pairs"):
        return "the cell's table lists no dual-rail pairs"
    if step == "compare" and spec.load().get("compare", {}).get("cell") != p["name"]:
        return "the spec's [compare] table sets another cell beside the kit reference cell"
    return None


class Flow:
    """The steps of one cell of the table; its work files in build/cells/<cell>/."""

    def __init__(self, build: Path, cell: str):
        self.b = build.resolve()
        self.p = spec.cell(cell)
        self.cell = self.p["name"]
        self.cell_dir = ROOT / "cells" / self.cell
        self.cdl = self.cell_dir / f"{self.cell}.cdl"
        self.w = work_dir(self.b, self.cell)

    # paths
    @property
    def gds(self) -> Path:
        return self.w / "gds" / f"{self.cell}.gds"

    @property
    def netlist(self) -> Path:
        return self.w / "pex" / f"{self.cell}_pex.spice"

    def char_json(self, corner: str) -> Path:
        return self.w / "char" / f"char_{corner}.json"

    def lib_name(self, corner: str) -> str:
        return f"{self.cell}_{spec.corners()[corner]['liberty']}.lib"

    def result_of(self, step: str) -> dict:
        return json.loads(self.need(runinfo.result_path(step, self.b, self.cell), step).read_text())

    def need(self, path: Path, step: str) -> Path:
        if not path.exists():
            raise SignoffError(f"{path} is missing: run the '{step}' step first")
        return path

    # steps
    def step_gds(self) -> dict:
        from .signoff.compare import gds_boundary
        gen = importlib.import_module(self.p["generator"])
        gen.build(self.gds)
        b = gds_boundary(self.gds, self.cell)
        res = {"verdict": "pass", "gds": str(self.gds), "generator": self.p["generator"],
               "area_um2": round(b["area_um2"], 4), "size_um": [round(b["w_um"], 4), round(b["h_um"], 4)]}
        if hasattr(gen, "geometry"):
            g = gen.geometry()
            res["geometry"] = {k: v for k, v in g.items() if isinstance(v, (int, float, list, tuple))}
        return res

    @staticmethod
    def both(f_cell, f_array):
        """The lone cell's and the array's run side by side (each is one kit process)."""
        with cf.ThreadPoolExecutor(max_workers=2) as ex:
            a, b = ex.submit(f_cell), ex.submit(f_array)
            return a.result(), b.result()

    def step_drc(self) -> dict:
        from .arrays import abut
        from .signoff import drc
        gds = self.need(self.gds, "gds")
        rows, cols = spec.load()["signoff"]["abut_array"]
        arr = abut.build(gds, self.cell, rows, cols, self.w / "drc" / f"{self.cell}_array_{rows}x{cols}.gds")
        r_cell, r_arr = self.both(lambda: drc.check(gds, self.w / "drc" / "cell"),
                                  lambda: drc.check(arr, self.w / "drc" / "array"))
        ok = r_cell["verdict"] == "pass" and r_arr["verdict"] == "pass"
        return {"verdict": "pass" if ok else "fail", "cell": r_cell, "array_4x4": r_arr,
                "array_size": [rows, cols]}

    def device_less(self) -> bool:
        """The cell's schematic holds no device (the edge cell)."""
        from .signoff import lvs
        return lvs.schematic_devices(self.cdl, self.cell) == 0

    def step_lvs(self) -> dict:
        from .signoff import lvs
        gds = self.need(self.gds, "gds")
        if self.device_less():      # the kit deck drops a circuit without devices: LVS in context
            r_cell, r_arr = self.both(lambda: lvs.check_context(gds, self.cdl, self.w / "lvs" / "cell", self.p),
                                      lambda: lvs.check_context_array(gds, self.cdl, self.w / "lvs" / "array", self.p))
            ok = r_cell["verdict"] == "pass" and r_arr["verdict"] == "pass"
            return {"verdict": "pass" if ok else "fail", "cell_in_context": r_cell, "array_4x4_positional": r_arr}
        r_cell, r_arr = self.both(lambda: lvs.check(gds, self.cdl, self.w / "lvs" / "cell", self.cell),
                                  lambda: lvs.check_positional(gds, self.cdl, self.w / "lvs" / "array", self.p))
        ok = r_cell["verdict"] == "pass" and r_arr["verdict"] == "pass"
        return {"verdict": "pass" if ok else "fail", "cell": r_cell, "array_4x4_positional": r_arr}

    def step_pinaccess(self) -> dict:
        from .signoff import pinaccess, views
        d = self.w / "pinaccess"
        lef = views.write_lef(self.need(self.gds, "gds"), self.cdl, d / f"{self.cell}.lef")
        return pinaccess.check(self.cell, lef, d / "run")

    def step_pex(self) -> dict:
        from .signoff import pex
        gds = self.need(self.gds, "gds")
        # with the schematic (kpex's own LVS must match): the balance step names the extracted
        # nets by that run's cross-reference; a cell without devices has no LVS to run
        r = pex.extract(gds, self.cell, self.w / "pex", None if self.device_less() else self.cdl,
                        self.p["ports"], min_devices=0 if self.device_less() else 1)
        return {"verdict": "pass", **r}

    def step_sim(self) -> dict:
        """check = "logic": the table's protocol in ngspice on the extracted cell against the
        Verilog model in Icarus, digitised against the stated swing; check = "dc": the table's
        DC tests. Every problem names its corner, step (with its inputs) and pin."""
        from .signoff import logic, sim
        net = self.need(self.netlist, "pex")
        kind = self.p.get("check")
        out, problems = {}, []
        if kind == "dc":
            for c in spec.corners():
                r = sim.run_dc(net, self.p, c, self.w / "sim" / c)
                out[c] = r
                problems += r["problems"]
            res = {"check": "dc", "problems": problems, "corners": out}
            if self.p.get("ties"):
                res["ties"] = self.dc_ties()
                problems += res["ties"]["problems"]
            return {"verdict": "fail" if problems else "pass", **res}
        if kind != "logic":
            raise SignoffError(f"{self.cell}: check = {kind!r} is neither \"logic\" nor \"dc\"")
        vec = logic.vectors_all(self.p)
        exp = logic.expected_from_model(self.p, vec, self.w / "sim" / "icarus")
        for c in spec.corners():
            smp = sim.run_logic(net, self.p, c, vec, self.w / "sim" / c)
            vdd = spec.corners()[c]["vdd"]
            dig = sim.digitise(smp, vdd, self.p)
            mism = logic.compare(exp, dig, vec)
            sw = sim.swing_summary(smp, vec, vdd, self.p)
            out[c] = {"mismatches": mism, "swing": sw, "samples": smp}
            problems += [f"{c}: logic {m}" for m in mism] + [f"{c}: {m}" for m in sim.swing_problems(sw, self.p)]
        return {"verdict": "fail" if problems else "pass", "check": "logic", "vectors": len(vec),
                "problems": problems, "corners": out}

    def dc_ties(self) -> dict:
        """The table's well ties, read from the LVS database of the lvs step (the cell in its
        context when it has no devices, else the lone cell)."""
        from .signoff import lvs
        if self.device_less():
            db = Path(self.result_of("lvs")["cell_in_context"]["lvsdb"])
        else:
            db = self.w / "lvs" / "cell" / f"{self.cell}.lvsdb"
        return lvs.tie_check(self.need(db, "lvs"), self.need(self.gds, "gds"), self.cell, self.p["ties"])

    def step_char(self) -> dict:
        from .signoff import sim
        net = self.need(self.netlist, "pex")
        area = self.result_of("gds")["area_um2"]
        sim.spec_arcs(self.p)           # a bad arc in the table fails before any simulation

        def one(c: str) -> str:
            d = sim.characterise(net, self.cell, c, self.w / "char" / c, round(area, 4), self.p)
            d["run"] = runinfo.stamp()
            self.char_json(c).parent.mkdir(parents=True, exist_ok=True)
            self.char_json(c).write_text(json.dumps(d, indent=1) + "\n")
            return str(self.char_json(c))

        corners = list(spec.corners())
        with cf.ThreadPoolExecutor(max_workers=len(corners)) as ex:   # corners side by side
            files = dict(zip(corners, ex.map(one, corners)))
        return sim.judge_char_files(files)

    def liberty_corners(self) -> list[str]:
        """The corners of the cell's Liberty views; none when its table says liberty = false (a
        cell with no arcs and no logic, e.g. the edge cell)."""
        if self.p.get("liberty", True) is False:
            if self.p.get("arcs"):
                raise SignoffError(f"{self.cell}: liberty = false but the table lists arcs")
            return []
        return list(spec.corners())

    def regenerate_views(self) -> dict[str, Path]:
        from .signoff import views
        out = self.w / "views"
        out.mkdir(parents=True, exist_ok=True)
        gen = {"lef": views.write_lef(self.need(self.gds, "gds"), self.cdl, out / f"{self.cell}.lef")}
        for c in self.liberty_corners():
            char = json.loads(self.need(self.char_json(c), "char").read_text())
            gen[c] = views.write_liberty(char, out / self.lib_name(c))
        return gen

    def step_views(self) -> dict:
        from .signoff import views
        gen = self.regenerate_views()
        problems = {}
        lef = self.cell_dir / f"{self.cell}.lef"
        problems["lef"] = (views.check_lef(lef, self.gds, self.cdl) if lef.exists()
                           else [f"committed LEF missing: {lef.relative_to(ROOT)}"])
        for c in self.liberty_corners():
            lib = self.cell_dir / self.lib_name(c)
            problems[f"liberty_{c}"] = (views.check_liberty(lib, gen[c]) if lib.exists()
                                        else [f"committed Liberty missing: {lib.relative_to(ROOT)}"])
        libs = [self.cell_dir / self.lib_name(c) for c in ("typ", "slow")]
        model = self.cell_dir / f"{self.cell}.v"
        if not self.liberty_corners():
            problems.update(self.no_liberty_problems())
        elif all(p.exists() for p in libs):
            problems["specify"] = views.check_specify(model, *libs)
        else:
            problems["specify"] = ["specify not checked: a committed Liberty is missing"]
        ok = not any(problems.values())
        return {"verdict": "pass" if ok else "fail", "problems": problems,
                "regenerated": {k: str(v) for k, v in gen.items()}}

    def no_liberty_problems(self) -> dict[str, list[str]]:
        """A cell without Liberty: no Liberty file may be committed for it, and its model holds
        no specify block."""
        stray = sorted(p.name for p in self.cell_dir.glob(f"{self.cell}_*.lib"))
        model = self.cell_dir / f"{self.cell}.v"
        if not model.exists():
            specify = [f"model missing: {model.name}"]
        elif re.search(r"^\s*specify\b", model.read_text(), re.M):
            specify = ["the model holds a specify block, the cell has no Liberty"]
        else:
            specify = []
        return {"liberty": [f"Liberty committed for a cell with liberty = false: {n}" for n in stray],
                "specify": specify}

    def update_views(self) -> None:
        """Developer action: copy the regenerated views into cells/ (then commit them)."""
        from .signoff import views
        gen = self.regenerate_views()
        shutil.copyfile(gen["lef"], self.cell_dir / f"{self.cell}.lef")
        if not self.liberty_corners():
            return
        for c in spec.corners():
            shutil.copyfile(gen[c], self.cell_dir / self.lib_name(c))
        views.write_specify(self.cell_dir / f"{self.cell}.v",
                            self.cell_dir / self.lib_name("typ"), self.cell_dir / self.lib_name("slow"))

    def step_xcheck(self) -> dict:
        from .signoff import xcheck
        net = self.need(self.netlist, "pex")
        out, ok = {}, True
        for c in spec.corners():
            char = json.loads(self.need(self.char_json(c), "char").read_text())
            cc = xcheck.crosscheck(char, net, self.w / "xcheck" / c, self.p)
            out[c] = {"crosscheck": cc}
            ok = ok and cc["verdict"] == "pass"
        char = json.loads(self.char_json("typ").read_text())
        rs = xcheck.resim(char, net, self.w / "xcheck" / "resim", self.p)
        out["resim"] = rs
        # the swing figures of the logic step, rebuilt from waveform dumps
        from .signoff import logic
        simr = self.result_of("sim")
        vec = logic.vectors_all(self.p)
        sw = {}
        for c in spec.corners():
            reb = xcheck.swing_rebuild(net, self.p, c, vec, self.w / "xcheck" / "swing" / c)
            sw[c] = {"rebuilt": reb, "problems": xcheck.swing_compare(simr["corners"][c]["swing"], reb)}
            ok = ok and not sw[c]["problems"]
        out["swing"] = sw
        chars = [json.loads(self.char_json(c).read_text()) for c in spec.corners()]
        rd = xcheck.reported_delays(chars, net, self.w / "xcheck" / "reported", self.p)
        out["reported_delays"] = rd
        # max_transition / max_capacitance of each corner's Liberty, and the LEF antenna areas
        # against the kit LVS deck's devices
        out["limits"] = {c: xcheck.limits_check(ch, net, self.w / "xcheck" / "limits", cell_table=self.p) for c, ch in
                         zip(spec.corners(), chars)}
        out["antenna"] = xcheck.antenna_check(self.cell_dir / f"{self.cell}.lef", self.need(
            self.w / "lvs" / "cell" / f"{self.cell}.lvsdb", "lvs"), self.cell)
        ok = ok and all(r["verdict"] == "pass" for r in out["limits"].values()) and out["antenna"]["verdict"] == "pass"
        ok = ok and rs["verdict"] == "pass" and rd["verdict"] == "pass"
        return {"verdict": "pass" if ok else "fail", **out}

    def step_xor(self) -> dict:
        from .signoff import xor
        # a cell with no devices has no GatPoly to compare
        r = xor.compare(self.need(self.gds, "gds"), self.cell,
                        may_be_empty=("GatPoly",) if self.device_less() else ())
        return r

    def step_balance(self) -> dict:
        from .signoff import balance, pex
        # the extraction of the pex step (the LVS step checks the same layout against its schematic)
        r = self.result_of("pex")
        if r.get("verdict") != "pass":
            raise SignoffError("the pex step did not pass")
        lim = spec.limits()
        j = balance.judge(r["net_cap_ff"], self.p["pairs"], self.p["balance_gated"], lim["balance_rel"])
        j["net_cap_ff"] = r["net_cap_ff"]
        # the images of the cell table, each checked against the schematic
        images = balance.cell_images(self.p)
        sch = balance.read_schematic(self.cdl, self.cell)
        sym = [balance.check_symmetry(sch, im) for im in images]
        j["symmetry"] = sym
        j["problems"] += [q for s in sym for q in s["problems"]]
        # schematic names of the extracted nets (LVS cross-reference of an extraction with the schematic)
        net = pex.parse_netlist(Path(r["netlist"]), self.cell)
        if net["net_cap_ff"] != r["net_cap_ff"]:
            raise SignoffError(f"the netlist {r['netlist']} no longer holds the pex step's totals")
        xn = balance.extracted_names(Path(r["netlist"]), self.cell, sch["nets"])
        names = xn["names"]
        j["extracted_names"] = xn
        cf = balance.renamed(net["coupling_ff"], names)
        tf = {names.get(n, n): v for n, v in net["net_cap_ff"].items()}
        own = [balance.GROUND, *balance.substrate_nets()]
        known = set(sch["nets"]) | set(self.p["ports"]) | set(own)
        lim_c = lim["coupling_image_rel"]
        cj = balance.judge_couplings(cf, tf, self.p, lim_c, images, known)
        for s in sym:
            cj.setdefault("statements", []).append(s["statement"])
        j["all_pairs"] = balance.all_pairs_report(cf, tf, self.p, lim_c, known, sch)
        # the totals and the couplings used, rebuilt by simulation (charge on a ramp) in one run:
        # a ramp on each net that an image moves, and on one end of each other coupling used
        keys = [tuple(x[k]) for x in cj["rows"] for k in ("coupling", "image")]
        keys += [tuple(u["coupling"]) for u in cj["unknown"]]
        moved = {n for im in images for n in im["map"]} | {n for pr in self.p["pairs"] for n in pr}
        ramp = sorted(n for n in moved if n in tf)
        for a, b in keys:
            if a not in ramp and b not in ramp:
                ramp.append(a if a in tf else b)
        inv = {v: k for k, v in names.items()}
        sim_raw = balance.simulated_caps(Path(r["netlist"]), self.cell, [inv.get(n, n) for n in ramp],
                                         self.w / "balance" / "sim")
        simc = {"total": {names.get(x, x): v for x, v in sim_raw["total"].items()},
                "coupling": {names.get(x, x): {names.get(y, y): v for y, v in row.items()}
                             for x, row in sim_raw["coupling"].items()}}
        rel = lim["crosscheck_rel"]
        tot = {n: simc["total"][n] for pr in self.p["pairs"] for n in pr}
        bad = balance.crosscheck(r["net_cap_ff"], tot, rel)
        bad_c = balance.crosscheck_couplings(cf, simc["coupling"], keys, rel)
        j["crosscheck"] = {"simulated_ff": {k: round(v, 6) for k, v in tot.items()}, "rel": rel, "failed": bad,
                           "couplings_checked": len(set(keys)), "couplings_failed": bad_c, "ramped": ramp}
        j["couplings"] = cj
        j["problems"] += cj["problems"]
        if bad:
            j["problems"] += [f"net {n}: summed C {r['net_cap_ff'][n]:.4f} fF, simulated {tot[n]:.4f} fF, "
                              f"off by more than {100 * rel:g} %" for n in bad]
        j["problems"] += bad_c
        if j["problems"]:
            j["verdict"] = "fail"
        return j

    def step_sta(self) -> dict:
        from .signoff import sta
        return sta.check_cell(self.p, self.cell_dir, self.w / "sta")

    def step_chain(self) -> dict:
        from .signoff import chain
        # a report: verdict "report" whatever the figures; it fails only when it cannot run
        return chain.report(self.p, self.need(self.netlist, "pex"), self.cell_dir, self.w / "chain")

    def step_compare(self) -> dict:
        from .signoff import compare
        # both cells extracted here against their schematics; the verdict is the cross-check of
        # the figures (a gate); the figures themselves are not held to limits
        d = compare.compare(self.b, cell=self.cell)
        if "verdict" not in d:
            raise SignoffError("the mux2_1 report returned no cross-check verdict")
        return d


class TileFlow:
    """The steps that span several cells (TILE_STEPS); work in build/cells/tile/."""

    def __init__(self, build: Path):
        self.b = build.resolve()
        self.w = work_dir(self.b, TILE)

    def step_mixed(self) -> dict:
        from .arrays import mixed
        return mixed.check(self.b, self.w / "mixed")

    def step_energy(self) -> dict:
        from .signoff import energy
        return energy.report(self.b, self.w / "energy")


def work_dir(build: Path, cell: str) -> Path:
    """The work files of one cell's steps."""
    return Path(build).resolve() / "cells" / cell


def run_steps(steps: list[str], build: Path, cells: list[str] | None = None) -> int:
    """The steps on each cell (every cell of the table unless named), spec flow.cell_jobs cells
    side by side, each cell's steps in order; then the tile steps among `steps` (TILE_STEPS),
    when the run covers the whole table. Each line printed names its cell and step."""
    verdicts, times = {}, {}
    lock = threading.Lock()
    cell_steps = [s for s in steps if s in STEPS]
    tile_steps = [s for s in steps if s in TILE_STEPS] if cells is None else []

    def one(cell: str, f, todo: list[str]) -> None:
        for s in todo:
            t0 = time.monotonic()
            why = not_applicable(s, f.p) if cell != TILE else None
            try:
                res = {"verdict": NA, "reason": why} if why else getattr(f, f"step_{s}")()
            except Exception as ex:  # any failure to run is a failed step, never a pass
                res = {"verdict": "error", "error": f"{type(ex).__name__}: {ex}",
                       "traceback": traceback.format_exc()[-3000:]}
            secs = time.monotonic() - t0
            res["seconds"] = round(secs, 1)
            runinfo.write_result(s, res, f.b, cell)
            with lock:
                times[(cell, s)], verdicts[(cell, s)] = secs, res.get("verdict", "error")
                print(f"[{s:8s}] {cell}: {verdicts[(cell, s)]:5s} {secs:7.1f} s"
                      + (f" ({why})" if why else ""), flush=True)
                if verdicts[(cell, s)] == "error":
                    print("           " + res["error"], flush=True)

    names = cells or cell_names()
    jobs = max(1, min(len(names), int(spec.load()["flow"]["cell_jobs"])))
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        for fut in [ex.submit(one, c, Flow(build, c), cell_steps) for c in names]:
            fut.result()
    if tile_steps:
        one(TILE, TileFlow(build), tile_steps)
    order = [(c, s) for c in [*names, TILE] for s in STEPS + TILE_STEPS if (c, s) in times]
    print("wall time per step (benchmark, not a gate): " +
          ", ".join(f"{c}/{s} {times[(c, s)]:.1f} s" for c, s in order))
    bad = [k for k in order if verdicts[k] not in ("pass", NA, REPORT)]
    if bad:
        print("steps not passing: " + ", ".join(f"{c}/{s} ({verdicts[(c, s)]})" for c, s in bad))
    return 1 if bad else 0


def list_cells(out=sys.stdout) -> None:
    """The cell table as the flow reads it: each cell, its generator, its check and its steps."""
    for name in cell_names():
        p = spec.cell(name)
        na = [s for s in STEPS if not_applicable(s, p)]
        print(f"{name}: generator {p.get('generator')}, check {p.get('check')}, "
              f"folder cells/{name}, steps {' '.join(s for s in STEPS if s not in na)}"
              + (f" (n/a: {' '.join(na)})" if na else ""), file=out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("steps", nargs="+", help="all, list, update-views, datasheet or any of: "
                    + " ".join(STEPS + TILE_STEPS))
    ap.add_argument("--build", type=Path, default=runinfo.BUILD)
    ap.add_argument("--cell", default=None, help="one cell of the spec's table (default: every cell)")
    a = ap.parse_args(argv)
    try:
        cells = cell_names(a.cell)
    except KeyError as ex:
        ap.error(str(ex))
    if a.steps == ["list"]:
        list_cells()
        return 0
    if a.steps == ["update-views"]:
        for c in cells:
            Flow(a.build, c).update_views()
        return 0
    if a.steps == ["datasheet"]:
        from . import datasheet
        datasheet.write(a.build)
        return 0
    steps = STEPS + TILE_STEPS if a.steps == ["all"] else a.steps
    unknown = [s for s in steps if s not in STEPS + TILE_STEPS]
    if unknown:
        ap.error(f"unknown steps {unknown}")
    rc = run_steps(steps, a.build, None if a.cell is None else cells)   # tile steps: whole table only
    if a.steps == ["all"]:
        from . import datasheet, unmet
        if a.cell is None:
            datasheet.write(a.build)
        print()
        unmet.print_list(a.build, cell_list=cells)
    return rc


if __name__ == "__main__":
    sys.exit(main())
