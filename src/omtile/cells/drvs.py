"""omtile_drvs: the select-pair input driver (single-rail X and phase EV in, Y/Ybar out).

Circuit (schematic written as SPICE, not derived from the layout: cells/omtile_drvs/omtile_drvs.cdl):
  XB = not X;  ENB = not EV (two NMOS in parallel, two PMOS in series: fast fall, slow rise);
  N1 = not (X or ENB), Y = not N1;  N2 = not (XB or ENB), Ybar = not N2.
Pre-discharge (EV = 0): Y = Ybar = 1; evaluation (EV = 1): Y = X, Ybar = not X.

Floor plan (x from the left edge; the Ybar half is the mirror image of the Y half about the
cell's vertical centre line, so that Y and Ybar see mirrored geometry):
  Y half   | s0 supplies | c1a N1 | sY Y | c1 N1 | s1 supplies |   (output inverter, two fingers)
           | c2 X | s2 N1 (NMOS) | c3 ENB | s3 N1 (PMOS) |
  centre   | s4 supplies | cX X | s5 XB | s6 supplies | cA EV | s7 ENB (NMOS) | cB EV | s8 ENB (PMOS) |
  Ybar half: the mirror image of the Y half, with XB for X and N2 for N1.
Tracks: T1 carries X (c2 to cX) and XB (from s5 to c2'); T2 N1 (the output gates to s3), EV
(cA to s8) and N2; T3 ENB (c3 to c3'). Y and Ybar are Metal2 strips on the kit's Metal2 track nearest their
output contacts (the output pins); X and EV are Metal1 pins, each with a Via1 landing (on T1 at
s4, on T2 at s8) clear of every Metal2. Every coordinate comes from the template numbers in the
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
    L = p["l"]
    c = cg(L)
    g: dict = {"L": L, "cg": c, "brk": v["brk"]}
    # c1 -> c2: the contact on c2 (T1) keeps Cnt.e from the output NMOS strip, which ends Act.c
    # past c1's gate edge
    d12 = max(2 * c, L / 2 + R("Act.c") + R("Cnt.e") + R("Cnt.a") / 2)
    # offsets from s0 (the Y contact)
    rel = {"s0": 0.0}
    rel["c1a"] = c
    rel["sY"] = 2 * c
    rel["c1"] = 3 * c                                # c1b: the output finger next to the logic
    rel["s1"] = 4 * c
    rel["c2"] = rel["c1"] + d12
    rel["s2"] = rel["c2"] + c
    rel["c3"] = rel["s2"] + c
    rel["s3"] = rel["c3"] + c
    rel["s4"] = rel["s3"] + v["brk"]
    rel["cX"] = rel["s4"] + c
    rel["s5"] = rel["cX"] + c
    rel["s6"] = rel["s5"] + v["brk"]
    rel["cA"] = rel["s6"] + c
    rel["s7"] = rel["cA"] + c
    rel["cB"] = rel["s7"] + c
    rel["s8"] = rel["cB"] + c
    span = rel["s8"] + v["brk"] + rel["s3"]          # s0 .. s0' (the mirror image of s0)
    s0_min = R("Act.b") / 2 + v["act_ext"]
    W = up(span + 2 * s0_min, t["track_grid"])
    grid = tech.grid()
    s0 = round(int(round((W - span) / 2 / grid, 6)) * grid, 6)     # on the kit grid
    g["W"], g["H"] = W, v["H"]
    for k, r in rel.items():
        g[k] = round(s0 + r, 6)
    # X's contact on cX is narrow (end enclosure up/down); XB lands on T1 far enough right
    g["xb_via"] = round(max(g["s5"], g["cX"] + R("Cnt.a") / 2 + R("M1.b") + v["vh"]), 6)
    g["out_track"] = out_track(g["sY"])
    g["y_gate_out"] = round((v["yn0"] + p["w_out_n"] + v["yp1"] - p["w_out_p"]) / 2, 6)
    return g


def build(out: Path | None = None) -> kdb.Layout:
    p = spec.generated_by(__name__)
    g = geometry()
    v = vertical()
    T1, T2, T3 = v["T"]
    L, W = g["L"], g["W"]
    row = Row(p["name"], W)
    row.frame(g["s0"] - v["act_ext"])
    wmin = p["w_min"]
    hc = R("Cnt.a") / 2
    labels: dict[str, tuple[str, float, float]] = {}

    def ext(x, sl, sr):
        """strip reach beyond the gate edges to cover the contacts at sl and sr"""
        return (round(x - L / 2 - (sl - v["act_ext"]), 6), round(sr + v["act_ext"] - (x + L / 2), 6))

    # --- the Y half and its mirror image (the Ybar half) ------------------------------------
    for mirror, ren in ((False, {}), (True, {"Y": "Ybar", "N1": "N2", "X": "XB"})):
        with row.half(mirror, ren):
            s0, c1, s1, c2, s2, c3, s3 = (g[k] for k in ("s0", "c1", "s1", "c2", "s2", "c3", "s3"))
            output_stage(row, s0, L, p["w_out_n"], p["w_out_p"], g["y_gate_out"], "N1", "Y",
                         g["out_track"], labels)
            row.column(c2, L, wmin, p["w_nor_p"], ext_n=ext(c2, s1, s2), ext_p=ext(c2, s1, s2))
            row.column(c3, L, wmin, p["w_nor_p"], ext_n=ext(c3, s2, s3), ext_p=ext(c3, s2, s3))
            row.supply(s3, "n")
            # N1: NMOS drain at s2, PMOS drain at s3, T2 from the output gates
            row.track("N1", T2, c1 - hc - R("M1.c1"), s3 + v["vh"])
            row.pad(s2, "n", "N1")
            row.riser("N1", s2, v["ync"], T2)
            row.track_via("N1", T2, s2)
            row.pad(s3, "p", "N1")
            row.riser("N1", s3, v["ypc"], T2)
            row.track_via("N1", T2, s3)
            # the NOR inputs: X (XB) on T1, ENB on T3
            row.gate_contact(c2, T1, "X")
            row.gate_contact(c3, T3, "ENB")

    # --- the centre: XB inverter, ENB inverter ------------------------------------------------
    s3, s4, cX, s5, s6, cA, s7, cB, s8 = (g[k] for k in ("s3", "s4", "cX", "s5", "s6", "cA", "s7", "cB", "s8"))
    row.column(cX, L, wmin, wmin, ext_n=ext(cX, s4, s5), ext_p=ext(cX, s4, s5))
    row.column(cA, L, wmin, wmin, ext_n=ext(cA, s6, s7), ext_p=ext(cA, s6, s7))
    row.column(cB, L, wmin, wmin, ext_n=ext(cB, s7, s8), ext_p=ext(cB, s7, s8))
    for s in (s4, s6):
        row.supply(s, "n")
        row.supply(s, "p")
    row.supply(s8, "n")
    # X: T1 from c2 to cX (narrow contact at cX)
    row.track("X", T1, g["c2"] - hc - R("M1.c1"), cX)
    row.gate_contact(cX, T1, "X", orient="v", align="bottom")
    labels["X"] = ("Metal1", s4, T1)
    # XB: contacts at s5 joined by Metal2, a jog right to its Via1 on T1, T1 to c2'
    row.pad(s5, "n", "XB")
    row.pad(s5, "p", "XB")
    row.riser("XB", s5, v["ync"], v["ypc"])
    # the jog starts at the riser's edge (no via there), leaving the Metal2 track left of it free
    row.box("Metal2", s5 - v["m2w"] / 2, T1 - v["m2w"] / 2, g["xb_via"] + v["vh"], T1 + v["m2w"] / 2, "XB")
    row.track_via("XB", T1, g["xb_via"])
    row.track("XB", T1, g["xb_via"], W - g["c2"] + hc + R("M1.c1"))
    # EV: both gates of the ENB inverter on T2, the track on to s8 (the Via1 landing)
    row.gate_contact(cA, T2, "EV")
    row.gate_contact(cB, T2, "EV")
    row.track("EV", T2, cA, s8 + v["vh"])
    labels["EV"] = ("Metal1", s8, T2)
    # ENB: NMOS drain at s7 (Metal2 up to T3), PMOS drain at s8 (Metal1 down to T3), T3 c3..c3'
    row.pad(s7, "n", "ENB")
    row.riser("ENB", s7, v["ync"], T3)
    row.track_via("ENB", T3, s7)
    row.strap(s8, "p", "ENB", T3)
    row.track("ENB", T3, g["c3"] - hc - R("M1.c1"), W - g["c3"] + hc + R("M1.c1"))

    labels["VSS"] = ("Metal1", W / 2, 0)
    labels["VDD"] = ("Metal1", W / 2, v["H"])
    return row.finish(labels, out)


if __name__ == "__main__":
    import sys

    build(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/omtile_drvs.gds"))
