"""Drawing helpers shared by the input-driver generators (omtile.cells.drvs, omtile.cells.drvd).

A driver is one row of CMOS gate columns in the PLB's row height, with the PLB's rails, taps,
NWell and pSD bands (so that the cells abut the PLB and each other, in plain and mirrored rows):

  * every gate column is one poly line crossing an NMOS strip (bottom-aligned at y_n0) and a
    PMOS strip (top-aligned at y_p1); between two columns a diffusion slot holds the shared
    source/drain contact, or no contact (a series node), or a break (Act.b between strips);
  * the NMOS strips stay below the NWell edge by NW.d and the PMOS strips inside it by NW.c,
    the NWell edge being the PLB's (plb.geometry()["nwell_y0"]);
  * signals run on three Metal1 tracks (T1..T3) in the channel between the strips; a gate
    contact sits on the track of its net; a diffusion contact reaches its track by Metal1
    (NMOS -> T1, PMOS -> T3) or by a Metal2 riser with a Via1 at each end; supply contacts are
    Metal1 straps to the rails;
  * the output of each half (Y, Ybar) is a Metal2 strip on the kit's Metal2 track nearest the
    output column: the output pin.

Every coordinate comes from the spec's template numbers and the kit's rule values (tech.rule).
`Row` draws into one cell; inside `with row.half(mirror=True, rename={...})` every x is mirrored
about the cell's vertical centre line and the nets are renamed, so that the Ybar half is drawn
by the same code as the Y half.
"""
from __future__ import annotations

import contextlib
import math

import klayout.db as kdb

from .. import spec, tech
from .common import Painter, merge_all, new_layout

R = tech.rule


def up(v: float, step: float) -> float:
    """v rounded up to a multiple of step."""
    return round(math.ceil(round(v / step, 9)) * step, 6)


def vertical() -> dict:
    """The y coordinates every driver shares (um, origin at the tile's bottom edge)."""
    from . import plb

    t = spec.load()["template"]
    g: dict = {"H": t["pitch_y"], "rail": t["rail_width"], "tap_h": t["tap_height"]}
    cnt, hc = R("Cnt.a"), R("Cnt.a") / 2
    g["cnt"], g["hc"] = cnt, hc
    # NMOS strips start pSD.j above the ptap implant; PMOS strips end pSD.i below the ntap strip
    g["yn0"] = round(g["tap_h"] + R("pSD.c1") + R("pSD.j"), 6)
    assert g["yn0"] >= g["tap_h"] + R("Act.b") - 1e-9
    # ntap1 contacts sit a half contact space from the edge (as in the PLB); pSD keeps Cnt.g1
    # from them and stays off the ntap strip
    g["tap_cy"] = round(R("Cnt.b") / 2 + hc, 6)
    psd_top = min(g["H"] - g["tap_h"] - R("pSD.d1"), g["H"] - g["tap_cy"] - hc - R("Cnt.g1"))
    g["yp1"] = round(psd_top - R("pSD.i"), 6)
    # the NWell edge of the PLB: the cells of one row share it
    g["nw0"] = plb.geometry()["nwell_y0"]
    g["yn_max"] = round(g["nw0"] - R("NW.d"), 6)
    g["yp_min"] = round(g["nw0"] + R("NW.c"), 6)
    g["psd_y"] = (round(g["yp_min"] - R("pSD.i"), 6), round(g["yp1"] + R("pSD.i"), 6))
    assert g["psd_y"][0] >= g["yn_max"] + R("pSD.j") - 1e-9
    assert g["psd_y"][1] <= g["H"] - g["tap_h"] + 1e-9, "pSD over the ntap strip"
    # diffusion contacts: NMOS at the bottom of its strip, PMOS at the top
    g["ync"] = round(g["yn0"] + R("Cnt.c") + hc, 6)
    g["ypc"] = round(g["yp1"] - R("Cnt.c") - hc, 6)
    # a Via1 landing on Metal1: V1.c at the sides, V1.c1 at the ends
    g["vh"] = round(R("V1.a") / 2 + R("V1.c1"), 6)
    g["vw"] = round(R("V1.a") / 2 + R("V1.c"), 6)
    # Metal1 tracks in the channel: Via1-high, M1.b apart, the first M1.b above an NMOS pad
    th = g["vw"]
    g["th"] = th
    t1 = g["ync"] + g["vh"] + R("M1.b") + th
    pitch = 2 * th + R("M1.b")
    g["T"] = [round(t1 + k * pitch, 6) for k in range(3)]
    assert g["T"][2] + th + R("M1.b") <= g["ypc"] - g["vh"] + 1e-9, "no room for three tracks"
    # widest logic strips that still let a gate contact sit on T1 (NMOS) / T3 (PMOS) (Cnt.e)
    g["wn_t1"] = round(g["T"][0] - hc - R("Cnt.e") - g["yn0"], 6)
    g["wp_t3"] = round(g["yp1"] - (g["T"][2] + hc + R("Cnt.e")), 6)
    # a pad under a Via1 (and over a contact): M1.d area, Via1 end enclosure towards the channel
    g["pad_w"] = round(cnt + 2 * R("M1.c1"), 6)
    g["pad_h"] = up(R("M1.d") / g["pad_w"], tech.grid())
    g["act_ext"] = round(hc + R("Cnt.c"), 6)                # strip end beyond a contact centre
    g["brk"] = round(2 * g["act_ext"] + R("Act.b"), 6)      # contact to contact across a break
    g["m2w"] = R("Mn.a")
    return g


def cg(L: float) -> float:
    """Contact centre to gate centre for a gate of length L."""
    return round(R("Cnt.a") / 2 + R("Cnt.f") + L / 2, 6)


class Row:
    """One driver cell being drawn: a Painter, the metal of each net (for the pin shapes) and
    the half transform (mirror, rename)."""

    def __init__(self, name: str, W: float):
        self.g = vertical()
        self.W = W
        self.ly = new_layout()
        self.top = self.ly.create_cell(name)
        self.d = Painter(self.ly, self.top)
        self.boxes: dict[tuple[str, str], list[kdb.Box]] = {}
        self._mirror = False
        self._rename: dict[str, str] = {}

    # --- the half transform ----------------------------------------------------------------
    @contextlib.contextmanager
    def half(self, mirror: bool, rename: dict[str, str] | None = None):
        old = (self._mirror, self._rename)
        self._mirror, self._rename = mirror, dict(rename or {})
        try:
            yield self
        finally:
            self._mirror, self._rename = old

    def X(self, x: float) -> float:
        return round(self.W - x, 6) if self._mirror else x

    def net(self, n: str | None) -> str | None:
        return self._rename.get(n, n) if n else n

    # --- primitives ------------------------------------------------------------------------
    def box(self, layer: str, x0, y0, x1, y1, net: str | None = None) -> None:
        b = self.d.box(layer, self.X(x0), y0, self.X(x1), y1)
        net = self.net(net)
        if net:
            self.boxes.setdefault((net, layer), []).append(b)

    def via1(self, x: float, y: float) -> None:
        self.d.square("Via1", self.X(x), y, R("V1.a"))

    def cont(self, x: float, y: float) -> None:
        self.d.square("Cont", self.X(x), y, R("Cnt.a"))

    # --- devices ---------------------------------------------------------------------------
    def column(self, x: float, L: float, wn: float | None, wp: float | None,
               ext_n=(None, None), ext_p=(None, None)) -> None:
        """A gate column at x: the poly line and the two strips under it. ext_*: how far the
        strip reaches beyond the gate edge on the left/right (default: over the next contact)."""
        g = self.g
        full = round(cg(L) - L / 2 + g["act_ext"], 6)
        ylo = g["yn0"] if wn else g["yp1"] - wp
        yhi = g["yp1"] if wp else g["yn0"] + wn
        self.box("GatPoly", x - L / 2, ylo - R("Gat.c"), x + L / 2, yhi + R("Gat.c"))
        if wn:
            assert g["yn0"] + wn <= g["yn_max"] + 1e-9, f"NMOS W {wn} past the NWell edge"
            el, er = (e if e is not None else full for e in ext_n)
            self.box("Activ", x - L / 2 - el, g["yn0"], x + L / 2 + er, g["yn0"] + wn)
        if wp:
            assert g["yp1"] - wp >= g["yp_min"] - 1e-9, f"PMOS W {wp} outside the NWell"
            el, er = (e if e is not None else full for e in ext_p)
            self.box("Activ", x - L / 2 - el, g["yp1"] - wp, x + L / 2 + er, g["yp1"])

    def gate_contact(self, x: float, y: float, net: str, orient: str = "h", dx: float = 0.0,
                     align: str = "") -> None:
        """A contact on the poly of column x at height y, its poly pad and Metal1 pad:
        orient "h": the pad has its end enclosure left/right (it lies along a track);
        "v": up/down (narrow, so that a neighbour can come close). dx shifts the contact
        along a long gate."""
        hc, e = R("Cnt.a") / 2, R("M1.c1")
        pp = R("Cnt.a") / 2 + R("Cnt.d")
        if orient == "v" and align:
            # the narrow pad's bottom (align "bottom") or top ("top") level with the track's
            y += (hc + e - self.g["th"]) * (1 if align == "bottom" else -1)
        self.box("GatPoly", x + dx - pp, y - pp, x + dx + pp, y + pp)
        self.cont(x + dx, y)
        if orient == "h":
            self.box("Metal1", x + dx - hc - e, y - self.g["th"], x + dx + hc + e, y + self.g["th"], net)
        else:
            self.box("Metal1", x + dx - hc, y - hc - e, x + dx + hc, y + hc + e, net)

    def supply(self, x: float, kind: str) -> None:
        """A diffusion contact of an NMOS (kind "n", to VSS) or PMOS ("p", to VDD) strip and
        its Metal1 strap to the rail."""
        g, hc, e = self.g, R("Cnt.a") / 2, R("M1.c1")
        if kind == "n":
            self.cont(x, g["ync"])
            self.box("Metal1", x - hc, 0, x + hc, g["ync"] + hc + e, "VSS")
        else:
            self.cont(x, g["ypc"])
            self.box("Metal1", x - hc, g["ypc"] - hc - e, x + hc, g["H"], "VDD")

    def pad(self, x: float, kind: str, net: str, via: bool = True) -> float:
        """A signal diffusion contact with its Metal1 pad (M1.d), grown away from the channel,
        and a Via1 on it (via=True). Returns the y of the via."""
        g = self.g
        y = g["ync"] if kind == "n" else g["ypc"]
        self.cont(x, y)
        pw, ph = g["pad_w"], g["pad_h"]
        if kind == "n":
            self.box("Metal1", x - pw / 2, y + g["vh"] - ph, x + pw / 2, y + g["vh"], net)
        else:
            self.box("Metal1", x - pw / 2, y - g["vh"], x + pw / 2, y - g["vh"] + ph, net)
        if via:
            self.via1(x, y)
        return y

    def strap(self, x: float, kind: str, net: str, y_to: float) -> None:
        """A signal diffusion contact joined to the track at y_to by a Metal1 strap."""
        g, hc, e = self.g, R("Cnt.a") / 2, R("M1.c1")
        if kind == "n":
            self.cont(x, g["ync"])
            self.box("Metal1", x - hc, g["ync"] - hc - e, x + hc, y_to, net)
        else:
            self.cont(x, g["ypc"])
            self.box("Metal1", x - hc, y_to, x + hc, g["ypc"] + hc + e, net)

    def track(self, net: str, y: float, x0: float, x1: float) -> None:
        th = self.g["th"]
        self.box("Metal1", min(x0, x1), y - th, max(x0, x1), y + th, net)

    def track_via(self, net: str, y: float, x: float) -> None:
        """A Via1 on a track, with the track's end enclosure round it."""
        self.track(net, y, x - self.g["vh"], x + self.g["vh"])
        self.via1(x, y)

    def riser(self, net: str, x: float, y0: float, y1: float) -> None:
        """Metal2 from a Via1 at (x, y0) to one at (x, y1) (Vn.c at the sides, Vn.c1 at ends)."""
        w, e = self.g["m2w"] / 2, R("V1.a") / 2 + R("Vn.c1")
        self.box("Metal2", x - w, min(y0, y1) - e, x + w, max(y0, y1) + e, net)

    def m2_run(self, net: str, y: float, x0: float, x1: float) -> None:
        """Metal2 along y from a Via1 at x0 to one at x1."""
        w, e = self.g["m2w"] / 2, R("V1.a") / 2 + R("Vn.c1")
        self.box("Metal2", min(x0, x1) - e, y - w, max(x0, x1) + e, y + w, net)

    # --- frame and pins --------------------------------------------------------------------
    def frame(self, x_act: float) -> None:
        """Rails, ptap1/ntap1 strips with their contacts, NWell and pSD, as the PLB draws them;
        x_act: the left edge of the outermost PMOS strip (the pSD band reaches pSD.c past it,
        and at least pSD.c1 past the cell edge, as in the PLB)."""
        t = spec.load()["template"]
        g, W, H = self.g, self.W, self.g["H"]
        rail, tap_h = g["rail"], g["tap_h"]
        self.box("Metal1", 0, -rail / 2, W, rail / 2, "VSS")
        self.box("Metal1", 0, H - rail / 2, W, H + rail / 2, "VDD")
        self.box("Activ", 0, 0, W, tap_h)
        self.box("Activ", 0, H - tap_h, W, H)
        tg = t["track_grid"]
        tap_cy = g["tap_cy"]
        assert tap_cy + R("Cnt.a") / 2 <= rail / 2
        for k in range(int(round(W / tg))):
            x = tg / 2 + k * tg
            self.cont(x, tap_cy)
            self.cont(x, H - tap_cy)
        enc = R("pSD.c1")
        self.box("pSD", -enc, -enc, W + enc, tap_h + enc)
        ov = t["nwell_x_overhang"]
        self.box("NWell", -ov, g["nw0"], W + ov, H + R("NW.e"))
        ov_p = max(enc, R("pSD.c") - x_act)
        self.box("pSD", -ov_p, g["psd_y"][0], W + ov_p, g["psd_y"][1])
        self.box("prBoundary.boundary", 0, 0, W, H)

    def finish(self, labels: dict[str, tuple[str, float, float]], out=None) -> kdb.Layout:
        """Pin purpose = the merged metal of each labelled net on the label's layer; labels."""
        for (net, layer), boxes in self.boxes.items():
            if net not in labels or labels[net][0] != layer:
                continue
            reg = kdb.Region()
            for b in boxes:
                reg.insert(b)
            reg.merge()
            self.d.region(layer + ".pin", reg)
        for net, (layer, x, y) in labels.items():
            self.d.label(layer + ".text", net, x, y)
        merge_all(self.ly, self.top)
        if out:
            out.parent.mkdir(parents=True, exist_ok=True)
            self.ly.write(str(out))
        return self.ly


def output_stage(row: Row, s0: float, L: float, wn: float, wp: float, y_gate: float,
                 n_in: str, n_out: str, out_track: float, labels: dict) -> None:
    """The output inverter of one half, two fingers with the output between them:
    | s0 supplies | c1a n_in | sY n_out | c1b n_in | s1 supplies |. The strips stop Act.c past
    c1b's gate edge towards the logic on the right (Cnt.e / Gat.d to the next column). n_out is a
    Metal2 strip from its NMOS to its PMOS contact, widened over the Metal2 track out_track (the
    pin); the two gate contacts at y_gate are joined by Metal1, which drops to track T2."""
    g = row.g
    c = cg(L)
    c1a, sY, c1b, s1 = s0 + c, s0 + 2 * c, s0 + 3 * c, s0 + 4 * c
    full = round(c - L / 2 + g["act_ext"], 6)
    row.column(c1a, L, wn, wp)
    row.column(c1b, L, wn, wp, ext_n=(full, R("Act.c")), ext_p=(full, R("Act.c")))
    for s in (s0, s1):
        row.supply(s, "n")
        row.supply(s, "p")
    yn = row.pad(sY, "n", n_out)
    yp = row.pad(sY, "p", n_out)
    w2, e2 = g["m2w"] / 2, R("V1.a") / 2 + R("Vn.c1")
    row.box("Metal2", min(sY, out_track) - w2, yn - e2, max(sY, out_track) + w2, yp + e2, n_out)
    labels[row.net(n_out)] = ("Metal2", row.X(out_track), (yn + yp) / 2)
    hc, e = R("Cnt.a") / 2, R("M1.c1")
    row.gate_contact(c1a, y_gate, n_in)
    row.gate_contact(c1b, y_gate, n_in)
    row.box("Metal1", c1a, y_gate - g["th"], c1b, y_gate + g["th"], n_in)
    row.box("Metal1", c1b - hc - e, g["T"][1] - g["th"], c1b + hc + e, y_gate, n_in)


def out_track(sY: float) -> float:
    """The kit's Metal2 track nearest the output contact (never the one on the cell edge)."""
    m2p = spec.load()["template"]["m2_pitch"]
    return max(m2p, round(sY / m2p) * m2p)
