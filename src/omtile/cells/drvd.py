"""omtile_drvd: the data-pair input driver (single-rail X and phase EV in, Y/Ybar out).

Circuit (schematic written as SPICE, not derived from the layout: cells/omtile_drvd/omtile_drvd.cdl):
  XB = not X;  per rail a delay chain of two long-channel inverters EV -> E1A -> EDA (Y rail),
  EV -> E1B -> EDB (Ybar rail);  N1 = not (X and EV and EDA), Y = not N1;
  N2 = not (XB and EV and EDB), Ybar = not N2.
Pre-discharge (EV = 0): Y = Ybar = 0; evaluation (EV = 1): Y = X, Ybar = not X, after the chain.

Floor plan (x from the left edge; the Ybar half is the mirror image of the Y half about the
cell's vertical centre line, so that Y and Ybar see mirrored geometry):
  Y half  | s0 supplies | c1a N1 | sY Y | c1 N1 | s1 supplies |   (output inverter, two fingers)
          | c2 X | s2 N1 (PMOS) | c3 EV | s3 VDD |
          | c4 EDA | s4 N1 (both strips) | sD EDA | cD2 E1A | sR2 supplies | cD1 EV | sE E1A |
  centre  | sR supplies | cX X | sXB XB |
  Ybar half: the mirror image, with XB, N2, EDB, E1B.
The NAND3 NMOS stack runs VSS - X - EV - EDA - N1 (s1 .. s4), its PMOS in parallel.
Tracks: T1 X (c2 to cX) and XB (from sXB to c2'); T2 N1 (the output gates to s2), EDA (c4 to sD), E1A (cD2
to sE) and their mirror images; T3 EV (c3 to c3', through cD1 and cD1'). N1 reaches s4 by a
Metal2 run over the PMOS contacts (s2 to s4). Y and Ybar are Metal2 strips on the kit's Metal2
track nearest their output contacts (the output pins); X and EV are Metal1 pins with a Via1
landing at sR clear of every Metal2. Every coordinate comes from the template numbers in the
spec and the kit's rule values.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import spec, tech
from .drvrow import R, Row, cg, out_track, output_stage, up, vertical


def geometry() -> dict:
    """All x coordinates of the cell (the y coordinates are drvrow.vertical()), by name."""
    t = spec.load()["template"]
    p = spec.generated_by(__name__)
    v = vertical()
    L, Lc = p["l"], p["l_chain"]
    c, cc = cg(L), cg(Lc)
    hc = R("Cnt.a") / 2
    g: dict = {"L": L, "Lc": Lc, "brk": v["brk"]}
    d12 = max(2 * c, L / 2 + R("Act.c") + R("Cnt.e") + hc)
    # the contact on cD2 (on T2, its pad along the track) sits as far right as Cnt.d allows,
    # its pad M1.b from EDA's via at sD
    g["dx_d2"] = round(Lc / 2 - hc - R("Cnt.d"), 6)
    d_d2 = max(cc, v["vh"] + R("M1.b") + hc + R("M1.c1") - g["dx_d2"])
    rel = {"s0": 0.0, "c1a": c, "sY": 2 * c, "c1": 3 * c, "s1": 4 * c}   # c1: the output finger next to the logic
    rel["c2"] = rel["c1"] + d12
    rel["s2"] = rel["c2"] + c
    rel["c3"] = rel["s2"] + c
    rel["s3"] = rel["c3"] + c
    rel["c4"] = rel["s3"] + c
    rel["s4"] = rel["c4"] + c
    rel["sD"] = rel["s4"] + v["brk"]
    rel["cD2"] = rel["sD"] + d_d2
    rel["sR2"] = rel["cD2"] + cc
    rel["cD1"] = rel["sR2"] + cc
    rel["sE"] = rel["cD1"] + cc
    rel["sR"] = rel["sE"] + v["brk"]
    rel["cX"] = rel["sR"] + c
    rel["sXB"] = rel["cX"] + c
    # XB lands on T1 right of X's narrow pad; its Metal2 jog keeps Mn.b from the riser at sE'
    xb_via = max(rel["sXB"], rel["cX"] + hc + R("M1.b") + v["vh"])
    gap = max(v["brk"], xb_via - rel["sXB"] + v["vh"] + v["m2w"] / 2 + R("Mn.b"))
    span = 2 * rel["sE"] + (rel["sXB"] - rel["sE"]) + gap     # s0 .. s0'
    s0_min = R("Act.b") / 2 + v["act_ext"]
    W = up(span + 2 * s0_min, t["track_grid"])
    grid = tech.grid()
    s0 = round(int(round((W - span) / 2 / grid, 6)) * grid, 6)     # on the kit grid
    g["W"], g["H"] = W, v["H"]
    for k, r in rel.items():
        g[k] = round(s0 + r, 6)
    g["xb_via"] = round(s0 + xb_via, 6)
    g["out_track"] = out_track(g["sY"])
    g["y_gate_out"] = round((v["yn0"] + p["w_out_n"] + v["yp1"] - p["w_out_p"]) / 2, 6)
    return g


def build(out: Path | None = None) -> kdb.Layout:
    p = spec.generated_by(__name__)
    g = geometry()
    v = vertical()
    T1, T2, T3 = v["T"]
    L, Lc, W = g["L"], g["Lc"], g["W"]
    row = Row(p["name"], W)
    row.frame(g["s0"] - v["act_ext"])
    act_c = R("Act.c")
    wmin = p["w_min"]
    hc, e = R("Cnt.a") / 2, R("M1.c1")
    labels: dict[str, tuple[str, float, float]] = {}

    def ext(x, lg, sl, sr):
        """strip reach beyond the gate edges (gate length lg) to cover the contacts at sl, sr"""
        return (round(x - lg / 2 - (sl - v["act_ext"]), 6), round(sr + v["act_ext"] - (x + lg / 2), 6))

    ren = {"Y": "Ybar", "N1": "N2", "X": "XB", "EDA": "EDB", "E1A": "E1B"}
    for mirror, rn in ((False, {}), (True, ren)):
        with row.half(mirror, rn):
            k = {n: g[n] for n in ("s0", "c1", "s1", "c2", "s2", "c3", "s3", "c4", "s4", "sD", "cD2",
                                   "sR2", "cD1", "sE")}
            s0, c1, s1, c2, s2, c3, s3, c4, s4 = (k[n] for n in ("s0", "c1", "s1", "c2", "s2", "c3", "s3", "c4", "s4"))
            sD, cD2, sR2, cD1, sE = (k[n] for n in ("sD", "cD2", "sR2", "cD1", "sE"))
            output_stage(row, s0, L, p["w_out_n"], p["w_out_p"], g["y_gate_out"], "N1", "Y",
                         g["out_track"], labels)
            row.column(c2, L, wmin, wmin, ext_n=ext(c2, L, s1, s2), ext_p=ext(c2, L, s1, s2))
            # the wider PMOS on EV stops Act.c past its gate (Gat.d to the poly of c2 and c4)
            row.column(c3, L, wmin, p["w_nand_p_ev"], ext_n=ext(c3, L, s2, s3), ext_p=(act_c, act_c))
            row.column(c4, L, wmin, wmin, ext_n=ext(c4, L, s3, s4), ext_p=ext(c4, L, s3, s4))
            row.column(cD2, Lc, wmin, wmin, ext_n=ext(cD2, Lc, sD, sR2), ext_p=ext(cD2, Lc, sD, sR2))
            row.column(cD1, Lc, wmin, wmin, ext_n=ext(cD1, Lc, sR2, sE), ext_p=ext(cD1, Lc, sR2, sE))
            row.supply(sR2, "n")
            row.supply(sR2, "p")
            row.supply(s3, "p")
            # N1: T2 from the output gates, PMOS drain at s2, both drains at s4
            row.track("N1", T2, c1 - hc - e, s2 + v["vh"])
            row.pad(s2, "p", "N1")
            row.riser("N1", s2, v["ypc"], T2)
            row.track_via("N1", T2, s2)
            row.m2_run("N1", v["ypc"], s2, s4)
            row.pad(s4, "n", "N1")
            row.pad(s4, "p", "N1")
            row.riser("N1", s4, v["ync"], v["ypc"])
            # the NAND inputs: X (XB) on T1, EV on T3, EDA (EDB) on T2
            row.gate_contact(c2, T1, "X")
            row.gate_contact(c3, T3, "EV")
            row.gate_contact(c4, T2, "EDA")
            # the chain: EDA drains at sD (to T2), E1A drains at sE (to T2), cD2 on T2, cD1 on T3
            row.pad(sD, "n", "EDA")
            row.pad(sD, "p", "EDA")
            row.riser("EDA", sD, v["ync"], v["ypc"])
            row.track_via("EDA", T2, sD)
            row.track("EDA", T2, c4 - hc - e, sD)
            row.gate_contact(cD2, T2, "E1A", dx=g["dx_d2"])
            row.track("E1A", T2, cD2 + g["dx_d2"], sE)
            row.pad(sE, "n", "E1A")
            row.pad(sE, "p", "E1A")
            row.riser("E1A", sE, v["ync"], v["ypc"])
            row.track_via("E1A", T2, sE)
            row.gate_contact(cD1, T3, "EV")

    # --- the centre: XB inverter ---------------------------------------------------------------
    sR, cX, sXB = g["sR"], g["cX"], g["sXB"]
    row.column(cX, L, wmin, wmin, ext_n=ext(cX, L, sR, sXB), ext_p=ext(cX, L, sR, sXB))
    row.supply(sR, "n")
    row.supply(sR, "p")
    row.track("X", T1, g["c2"] - hc - e, cX)
    row.gate_contact(cX, T1, "X", orient="v", align="bottom")
    labels["X"] = ("Metal1", sR, T1)
    row.pad(sXB, "n", "XB")
    row.pad(sXB, "p", "XB")
    row.riser("XB", sXB, v["ync"], v["ypc"])
    # the jog starts at the riser's edge (no via there), leaving the Metal2 track left of it free
    row.box("Metal2", sXB - v["m2w"] / 2, T1 - v["m2w"] / 2, g["xb_via"] + v["vh"], T1 + v["m2w"] / 2, "XB")
    row.track_via("XB", T1, g["xb_via"])
    row.track("XB", T1, g["xb_via"], W - g["c2"] + hc + e)
    row.track("EV", T3, g["c3"] - hc - e, W - g["c3"] + hc + e)
    labels["EV"] = ("Metal1", sR, T3)

    labels["VSS"] = ("Metal1", W / 2, 0)
    labels["VDD"] = ("Metal1", W / 2, v["H"])
    return row.finish(labels, out)


if __name__ == "__main__":
    import sys

    build(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/omtile_drvd.gds"))
