"""The PLB's whole sign-off, one step per Makefile target.

    python -m omtile.flow all                   # every step, in order, then the datasheet
    python -m omtile.flow drc lvs --build DIR   # selected steps into another build folder

Each step writes build/results/<step>.json with its verdict ("pass", "fail" or "error") and
its wall time; the run prints each step's time (a benchmark, not a gate). The exit code is 1
when any gate failed or could not run.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import shutil
import sys
import time
import traceback
from pathlib import Path

from . import runinfo, spec
from .signoff.kit import SignoffError

ROOT = spec.ROOT
STEPS = ["gds", "drc", "lvs", "pex", "sim", "char", "views", "xcheck", "xor", "balance", "compare"]
GATES = ["drc", "lvs", "sim", "char", "views", "xcheck", "xor", "balance", "compare"]


class Flow:
    def __init__(self, build: Path):
        self.b = build.resolve()
        self.p = spec.cell()
        self.cell = self.p["name"]
        self.cdl = ROOT / "cells" / self.cell / f"{self.cell}.cdl"
        self.cell_dir = ROOT / "cells" / self.cell

    # paths
    @property
    def gds(self) -> Path:
        return self.b / "gds" / f"{self.cell}.gds"

    @property
    def netlist(self) -> Path:
        return self.b / "pex" / f"{self.cell}_pex.spice"

    def char_json(self, corner: str) -> Path:
        return self.b / "char" / f"char_{corner}.json"

    def lib_name(self, corner: str) -> str:
        return f"{self.cell}_{spec.corners()[corner]['liberty']}.lib"

    def result(self, step: str, data: dict) -> dict:
        runinfo.write_result(step, data, self.b)
        return data

    def need(self, path: Path, step: str) -> Path:
        if not path.exists():
            raise SignoffError(f"{path} is missing: run the '{step}' step first")
        return path

    # steps
    def step_gds(self) -> dict:
        from .cells import plb
        plb.build(self.gds)
        from .cells.plb import geometry
        g = geometry()
        return {"verdict": "pass", "gds": str(self.gds), "area_um2": round(g["W"] * g["H"], 4),
                "geometry": {k: v for k, v in g.items() if isinstance(v, (int, float, list, tuple))}}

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
        arr = abut.build(gds, self.cell, rows, cols, self.b / "drc" / f"{self.cell}_array_{rows}x{cols}.gds")
        r_cell, r_arr = self.both(lambda: drc.check(gds, self.b / "drc" / "cell"),
                                  lambda: drc.check(arr, self.b / "drc" / "array"))
        ok = r_cell["verdict"] == "pass" and r_arr["verdict"] == "pass"
        return {"verdict": "pass" if ok else "fail", "cell": r_cell, "array_4x4": r_arr,
                "array_size": [rows, cols]}

    def step_lvs(self) -> dict:
        from .signoff import lvs
        gds = self.need(self.gds, "gds")
        r_cell, r_arr = self.both(lambda: lvs.check(gds, self.cdl, self.b / "lvs" / "cell", self.cell),
                                  lambda: lvs.check_positional(gds, self.cdl, self.b / "lvs" / "array"))
        ok = r_cell["verdict"] == "pass" and r_arr["verdict"] == "pass"
        return {"verdict": "pass" if ok else "fail", "cell": r_cell, "array_4x4_positional": r_arr}

    def step_pex(self) -> dict:
        from .signoff import pex
        gds = self.need(self.gds, "gds")
        r = pex.extract(gds, self.cell, self.b / "pex", None, self.p["ports"])
        return {"verdict": "pass", **r}

    def step_sim(self) -> dict:
        from .signoff import logic, sim
        net = self.need(self.netlist, "pex")
        vec = logic.vectors_all()
        exp = logic.expected_from_model(vec, self.b / "sim" / "icarus")
        out = {}
        ok = True
        for c in spec.corners():
            smp = sim.run_logic(net, self.cell, c, vec, self.b / "sim" / c)
            vdd = spec.corners()[c]["vdd"]
            dig = sim.digitise(smp, vdd)
            mism = logic.compare(exp, dig)
            sw = sim.swing_summary(smp, vec, vdd)
            out[c] = {"mismatches": mism, "swing": sw, "samples": smp}
            ok = ok and not mism and sw["ok"]
        return {"verdict": "pass" if ok else "fail", "vectors": len(vec), "corners": out}

    def step_char(self) -> dict:
        from .signoff import sim
        net = self.need(self.netlist, "pex")
        area = spec.load()["template"]["pitch_x"] * spec.load()["template"]["pitch_y"]

        def one(c: str) -> str:
            d = sim.characterise(net, self.cell, c, self.b / "char" / c, round(area, 4))
            d["run"] = runinfo.stamp()
            self.char_json(c).parent.mkdir(parents=True, exist_ok=True)
            self.char_json(c).write_text(json.dumps(d, indent=1) + "\n")
            return str(self.char_json(c))

        corners = list(spec.corners())
        with cf.ThreadPoolExecutor(max_workers=len(corners)) as ex:   # corners side by side
            files = dict(zip(corners, ex.map(one, corners)))
        return sim.judge_char_files(files)

    def regenerate_views(self) -> dict[str, Path]:
        from .signoff import views
        out = self.b / "views"
        out.mkdir(parents=True, exist_ok=True)
        gen = {"lef": views.write_lef(self.need(self.gds, "gds"), self.cdl, out / f"{self.cell}.lef")}
        for c in spec.corners():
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
        for c in spec.corners():
            lib = self.cell_dir / self.lib_name(c)
            problems[f"liberty_{c}"] = (views.check_liberty(lib, gen[c]) if lib.exists()
                                        else [f"committed Liberty missing: {lib.relative_to(ROOT)}"])
        libs = [self.cell_dir / self.lib_name(c) for c in ("typ", "slow")]
        model = self.cell_dir / f"{self.cell}.v"
        if all(p.exists() for p in libs):
            problems["specify"] = views.check_specify(model, *libs)
        else:
            problems["specify"] = ["specify not checked: a committed Liberty is missing"]
        ok = not any(problems.values())
        return {"verdict": "pass" if ok else "fail", "problems": problems,
                "regenerated": {k: str(v) for k, v in gen.items()}}

    def update_views(self) -> None:
        """Developer action: copy the regenerated views into cells/ (then commit them)."""
        from .signoff import views
        gen = self.regenerate_views()
        shutil.copyfile(gen["lef"], self.cell_dir / f"{self.cell}.lef")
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
            cc = xcheck.crosscheck(char, net, self.b / "xcheck" / c)
            out[c] = {"crosscheck": cc}
            ok = ok and cc["verdict"] == "pass"
        char = json.loads(self.char_json("typ").read_text())
        rs = xcheck.resim(char, net, self.b / "xcheck" / "resim")
        out["resim"] = rs
        # the swing figures of the logic step, rebuilt from waveform dumps
        from .signoff import logic
        simr = json.loads(self.need(self.b / "results" / "sim.json", "sim").read_text())
        vec = logic.vectors_all()
        sw = {}
        for c in spec.corners():
            reb = xcheck.swing_rebuild(net, self.cell, c, vec, self.b / "xcheck" / "swing" / c)
            sw[c] = {"rebuilt": reb, "problems": xcheck.swing_compare(simr["corners"][c]["swing"], reb)}
            ok = ok and not sw[c]["problems"]
        out["swing"] = sw
        chars = [json.loads(self.char_json(c).read_text()) for c in spec.corners()]
        rd = xcheck.reported_delays(chars, net, self.b / "xcheck" / "reported")
        out["reported_delays"] = rd
        ok = ok and rs["verdict"] == "pass" and rd["verdict"] == "pass"
        return {"verdict": "pass" if ok else "fail", **out}

    def step_xor(self) -> dict:
        from .signoff import xor
        r = xor.compare(self.need(self.gds, "gds"), self.cell)
        return r

    def step_balance(self) -> dict:
        from .signoff import balance
        # the extraction of the pex step (the LVS step checks the same layout against its schematic)
        r = json.loads(self.need(self.b / "results" / "pex.json", "pex").read_text())
        if r.get("verdict") != "pass":
            raise SignoffError("the pex step did not pass")
        j = balance.judge(r["net_cap_ff"], self.p["pairs"], self.p["balance_gated"],
                          spec.limits()["balance_rel"])
        j["net_cap_ff"] = r["net_cap_ff"]
        # the reported C per net, rebuilt by simulation (charge on a ramp) instead of by summing
        nets = [n for pr in self.p["pairs"] for n in pr]
        simc = balance.simulated_net_cap(Path(r["netlist"]), self.cell, nets, self.b / "balance" / "sim")
        rel = spec.limits()["crosscheck_rel"]
        bad = balance.crosscheck(r["net_cap_ff"], simc, rel)
        j["crosscheck"] = {"simulated_ff": {k: round(v, 6) for k, v in simc.items()}, "rel": rel, "failed": bad}
        if bad:
            j["verdict"] = "fail"
        return j

    def step_compare(self) -> dict:
        from .signoff import compare
        # both cells extracted here against their schematics; the verdict is the cross-check of
        # the figures (a gate); the figures themselves are not held to limits
        d = compare.compare(self.b)
        if "verdict" not in d:
            raise SignoffError("the mux2_1 report returned no cross-check verdict")
        return d


def run_steps(steps: list[str], build: Path) -> int:
    f = Flow(build)
    times, verdicts = {}, {}
    for s in steps:
        t0 = time.monotonic()
        try:
            res = getattr(f, f"step_{s}")()
        except Exception as ex:  # any failure to run is a failed step, never a pass
            res = {"verdict": "error", "error": f"{type(ex).__name__}: {ex}",
                   "traceback": traceback.format_exc()[-3000:]}
        secs = time.monotonic() - t0
        res["seconds"] = round(secs, 1)
        runinfo.write_result(s, res, f.b)
        times[s], verdicts[s] = secs, res.get("verdict", "error")
        print(f"[{s:8s}] {verdicts[s]:5s} {secs:7.1f} s", flush=True)
        if verdicts[s] == "error":
            print("           " + res["error"], flush=True)
    print("wall time per step (benchmark, not a gate): " +
          ", ".join(f"{k} {v:.1f} s" for k, v in times.items()))
    bad = [s for s in steps if verdicts[s] != "pass"]
    if bad:
        print("steps not passing: " + ", ".join(f"{s} ({verdicts[s]})" for s in bad))
    return 1 if bad else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("steps", nargs="+", help="all, update-views, datasheet or any of: " + " ".join(STEPS))
    ap.add_argument("--build", type=Path, default=runinfo.BUILD)
    a = ap.parse_args(argv)
    if a.steps == ["update-views"]:
        Flow(a.build).update_views()
        return 0
    if a.steps == ["datasheet"]:
        from . import datasheet
        datasheet.write(a.build)
        return 0
    steps = STEPS if a.steps == ["all"] else a.steps
    unknown = [s for s in steps if s not in STEPS]
    if unknown:
        ap.error(f"unknown steps {unknown}")
    rc = run_steps(steps, a.build)
    if a.steps == ["all"]:
        from . import datasheet, unmet
        datasheet.write(a.build)
        print()
        unmet.print_list(a.build)
    return rc


if __name__ == "__main__":
    sys.exit(main())
