"""omtile_plb: the SDMLp programmable logic block, one differential pass-transistor 2:1 mux.

Circuit (schematic written as SPICE, not derived from the layout: cells/omtile_plb/omtile_plb.cdl):
  O    = Sbar ? A    : B      NMOS gated by Sbar/S, PMOS gated by S/Sbar (a transmission gate
  Obar = Sbar ? Abar : Bbar   per data path, SDMLp devices m1..m10 of the document)

Floor plan (um, origin at the tile's lower left; the tile is pitch_x by pitch_y):
  * two halves, the O half and the Obar half, the second the mirror image of the first about
    the tile's vertical centre line, so that O and Obar (and A/Abar, B/Bbar) see mirrored
    geometry, in a lone tile and between abutted neighbours alike;
  * per half one NMOS strip  [A | Sbar | O | S | B]  and one PMOS strip [B | Sbar | O | S | A]
    on two straight poly gates (Sbar left, S right);
  * A crosses in the channel between the strips, B detours round the PMOS strip, O climbs on
    Metal2 (the output pin), S and Sbar are Metal1 straps below the NMOS strip joining the halves;
  * VSS rail + ptap1 strip at the bottom edge, VDD rail + ntap1 strip in NWell at the top edge;
    rows are mirrored, sharing rails, taps and NWell.
Pins a router reaches: O and Obar sit on the kit's Metal2 tracks (x a multiple of the Metal2
pitch); the S and Sbar straps and the A crossing are as tall as a Via1 with its Metal1 side
enclosure (V1.a + 2 V1.c) along their whole length, and the B detour is as wide as that around
a Metal2 track, so that each input holds a Via1 landing whose Metal2 keeps Mn.b from O.
Every signal pin shape is the whole Metal1 (or Metal2) of its net, as in the kit's LEF.
No metal is drawn that is not a device's net: the dual-rail global pairs belong to the array.
Every coordinate comes from the template numbers in the spec and the kit's rule values.
"""
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as kdb

from .. import spec, tech
from .common import Painter, merge_all, new_layout

R = tech.rule


def _up(v: float, step: float) -> float:
    """v rounded up to a multiple of step."""
    return round(math.ceil(round(v / step, 9)) * step, 6)


def geometry() -> dict:
    """All derived coordinates of the PLB, by name (also used by the datasheet and tests)."""
    t = spec.load()["template"]
    p = spec.generated_by(__name__)
    W, H = t["pitch_x"], t["pitch_y"]
    cnt = R("Cnt.a")
    hc = cnt / 2
    m1w, m1s, m1s_wide = R("M1.a"), R("M1.b"), R("M1.e")
    m1_end = R("M1.c1")
    v1 = R("V1.a")
    v1_enc, v1_end = R("V1.c"), R("V1.c1")
    m2w, m2s = R("Mn.a"), R("Mn.b")
    m2_pitch = t["m2_pitch"]
    L = p["l"]
    g: dict = {}
    g["W"], g["H"] = W, H
    g["half"] = W / 2
    # a Via1 landing: Metal1 side enclosure across, end enclosure along
    via_w = v1 + 2 * v1_enc                       # 0.21: strap height that holds a Via1
    via_l = v1 + 2 * v1_end                       # 0.29: its length along the strap
    g["via_w"], g["via_l"] = via_w, via_l
    # contacted poly pitch: contact, two contact-to-gate spaces, one gate
    cp = cnt + 2 * R("Cnt.f") + L
    g["cp"] = cp
    pad_w = cnt + 2 * m1_end                      # contact pad with end-caps left and right
    opad_w = v1 + 2 * v1_end                      # contact + Via1 pad (Via1 end-caps left/right)
    # x: O on a Metal2 track; A and B one contacted pitch either side
    c2 = p["o_track"] * m2_pitch
    c1, c3 = round(c2 - cp, 6), round(c2 + cp, 6)
    g["cols"] = [c1, c2, c3]                      # A, O, B columns of the O half (NMOS order)
    g["gates"] = [round(c1 + cp / 2, 6), round(c1 + 1.5 * cp, 6)]    # Sbar, S
    # B detour: left edge M1.b from the PMOS A pad at c3; wide enough to hold a Via1 centred
    # on the next Metal2 track
    xd0 = c3 + pad_w / 2 + m1s
    xb = _up(xd0 + via_w / 2, m2_pitch)
    xd1 = xb + via_w / 2
    g["xd"] = (round(xd0, 6), round(xd1, 6))
    g["b_track"] = xb
    assert xd1 + m1s / 2 <= W / 2 + 1e-9, "B detour and its mirror image closer than M1.b"
    # A crossing: from its Via1 landing on the Metal2 track left of O to the PMOS A column
    xa = c2 - m2_pitch
    assert c2 - m2w / 2 - (xa + m2w / 2) >= m2s - 1e-9, "A landing's Metal2 closer to O than Mn.b"
    g["a_track"] = xa
    g["A_x"] = (round(min(c1 - m1w / 2, xa - via_l / 2), 6), round(c3 + m1w / 2, 6))
    assert g["A_x"][0] >= R("M1.b") / 2 - 1e-9, "A crossing closer to the tile edge than M1.b / 2"
    # y, bottom up
    rail = t["rail_width"]
    tap_h = t["tap_height"]
    g["rail"] = rail
    g["tap_h"] = tap_h
    # tap contacts sit a half contact space from the edge so that mirrored rows keep Cnt.b
    g["tap_cy"] = R("Cnt.b") / 2 + hc
    assert g["tap_cy"] + hc <= rail / 2, "rail must cover the tap contacts"
    assert g["tap_cy"] + hc + R("Cnt.c") <= tap_h + 1e-9, "tap strip must enclose its contacts"
    # S strap bottom: a template number, at least M1.e from the (wide) VSS rail
    y_s = p["s_strap_y0"]
    assert y_s >= rail / 2 + m1s_wide - 1e-9, "S strap closer to the VSS rail than M1.e"
    g["S_y"] = (y_s, round(y_s + via_w, 6))
    y_sb = g["S_y"][1] + m1s
    g["Sbar_y"] = (round(y_sb, 6), round(y_sb + via_w, 6))
    # NMOS strip: the contact-on-poly of the Sbar strap (at the strap's bottom) keeps Cnt.e,
    # and the O pad (contact + Via1, centred on the strip) keeps M1.b from the Sbar strap
    opad_lo = v1 / 2 + v1_enc
    wn, wp = p["w_nmos"], p["w_pmos"]
    yn0 = round(max(y_sb + cnt + R("Cnt.e"), g["Sbar_y"][1] + m1s + opad_lo - wn / 2), 6)
    g["nmos_y"] = (yn0, round(yn0 + wn, 6))
    ncy = round(yn0 + wn / 2, 6)
    g["ncy"] = ncy
    # O pads (contact + Via1): centred on the contact below, grown upwards to the M1.d area
    opad_h = max(2 * opad_lo, R("M1.d") / opad_w)
    opad_h = _up(opad_h, tech.grid())
    assert ncy - opad_lo - g["Sbar_y"][1] >= m1s - 1e-9
    # channel: A crosses above the NMOS O pad
    ya = round(ncy - opad_lo + opad_h + m1s, 6)
    g["A_y"] = (ya, round(ya + via_w, 6))
    # NWell NW.d from the NMOS strip, PMOS strip NW.c inside it
    nw0 = round(g["nmos_y"][1] + R("NW.d"), 6)
    g["nwell_y0"] = nw0
    yp0 = round(nw0 + R("NW.c"), 6)
    g["pmos_y"] = (yp0, round(yp0 + wp, 6))
    pcy = round(yp0 + wp / 2, 6)
    g["pcy"] = pcy
    g["psd_y"] = (round(yp0 - R("pSD.i"), 6), round(yp0 + wp + R("pSD.i"), 6))
    assert pcy - opad_lo - g["A_y"][1] >= m1s - 1e-9, "A crossing too close to the PMOS pads"
    assert pcy - hc - g["A_y"][1] >= m1s - 1e-9
    yb = round(max(pcy - opad_lo + opad_h, pcy + hc) + m1s, 6)
    g["Btop_y"] = (yb, round(yb + m1w, 6))
    assert H - rail / 2 - g["Btop_y"][1] >= m1s_wide - 1e-9, "tile too short for the B detour"
    g["pad_w"], g["opad_w"], g["opad_h"], g["opad_lo"] = pad_w, opad_w, opad_h, opad_lo
    g["poly_pad"] = cnt + 2 * R("Cnt.d")
    g["m2_pitch"] = m2_pitch
    return g


class _Nets:
    """Metal boxes drawn per net, so that each signal net's whole metal becomes its pin shape."""

    def __init__(self, d: Painter):
        self.d = d
        self.boxes: dict[tuple[str, str], list[kdb.Box]] = {}

    def box(self, net: str, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        b = self.d.box(layer, x0, y0, x1, y1)
        self.boxes.setdefault((net, layer), []).append(b)

    def pins(self, labels: dict[str, tuple[str, float, float]]) -> None:
        """Pin purpose = the merged metal of each labelled net; its label at the given point."""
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


def build(out: Path | None = None) -> kdb.Layout:
    s = spec.load()
    t, p = s["template"], spec.generated_by(__name__)
    g = geometry()
    ly = new_layout()
    top = ly.create_cell(p["name"])
    d = Painter(ly, top)
    n = _Nets(d)
    W, H = g["W"], g["H"]
    cnt = R("Cnt.a")
    hc = cnt / 2
    act_enc = R("Cnt.c")
    m1w = R("M1.a")
    hw = m1w / 2
    L = p["l"]
    v1 = R("V1.a")
    pp = g["poly_pad"]
    ext = R("Gat.c")
    rail = g["rail"]
    labels: dict[str, tuple[str, float, float]] = {}

    # --- rails, taps, wells, implant ------------------------------------------------------
    n.box("VSS", "Metal1", 0, -rail / 2, W, rail / 2)
    n.box("VDD", "Metal1", 0, H - rail / 2, W, H + rail / 2)
    d.box("Activ", 0, 0, W, g["tap_h"])                            # ptap1 strip
    d.box("Activ", 0, H - g["tap_h"], W, H)                        # ntap1 strip
    tg = t["track_grid"]
    ncont = int(round(W / tg))
    for k in range(ncont):
        x = tg / 2 + k * tg
        d.square("Cont", x, g["tap_cy"], cnt)
        d.square("Cont", x, H - g["tap_cy"], cnt)
    enc_p = R("pSD.c1")
    d.box("pSD", -enc_p, -enc_p, W + enc_p, g["tap_h"] + enc_p)     # ptap1 implant
    ov = t["nwell_x_overhang"]
    d.box("NWell", -ov, g["nwell_y0"], W + ov, H + R("NW.e"))
    d.box("pSD", -enc_p, g["psd_y"][0], W + enc_p, g["psd_y"][1])

    # --- the two halves --------------------------------------------------------------------
    names = [("A", "B", "O"), ("Abar", "Bbar", "Obar")]
    c1, c2, c3 = g["cols"]
    gsb, gs = g["gates"]
    yn0, yn1 = g["nmos_y"]
    yp0, yp1 = g["pmos_y"]
    ncy, pcy = g["ncy"], g["pcy"]
    pw = g["pad_w"]
    xd0, xd1 = g["xd"]
    ax0, ax1 = g["A_x"]
    ay0, ay1 = g["A_y"]
    by0, by1 = g["Btop_y"]
    for h, (na, nb, no) in enumerate(names):
        # the Obar half is the mirror image of the O half about the tile's vertical centre line
        X = (lambda x: x) if h == 0 else (lambda x: W - x)

        def bx(layer, x0, y0, x1, y1, net=None):
            if net:
                n.box(net, layer, X(x0), y0, X(x1), y1)
            else:
                d.box(layer, X(x0), y0, X(x1), y1)

        def sq(layer, x, y, size):
            d.square(layer, X(x), y, size)

        xsb, xs = gsb, gs
        a0, a1 = c1 - hc - act_enc, c3 + hc + act_enc
        bx("Activ", a0, yn0, a1, yn1)
        bx("Activ", a0, yp0, a1, yp1)
        # gates: both reach down to the level of the (lower) S strap, so that the S and Sbar
        # gates carry the same poly; Sbar contacts its strap, S its own; both up past the PMOS
        bot = g["S_y"][0] + hc - pp / 2
        bx("GatPoly", xsb - L / 2, bot, xsb + L / 2, yp1 + ext)
        bx("GatPoly", xs - L / 2, bot, xs + L / 2, yp1 + ext)
        for x, (ys0, _ys1) in ((xsb, g["Sbar_y"]), (xs, g["S_y"])):
            cy = ys0 + hc
            sq("GatPoly", x, cy, pp)
            sq("Cont", x, cy, cnt)
        # diffusion contacts
        for x in (c1, c2, c3):
            sq("Cont", x, ncy, cnt)
            sq("Cont", x, pcy, cnt)
        # O: contact + Via1 pads on both strips, Metal2 between them (the output pin) on a track
        oh, ow, olo = g["opad_h"], g["opad_w"], g["opad_lo"]
        for cy in (ncy, pcy):
            bx("Metal1", c2 - ow / 2, cy - olo, c2 + ow / 2, cy - olo + oh, net=no)
            sq("Via1", c2, cy, v1)
        m2w = R("Mn.a")
        m2y0 = ncy - v1 / 2 - R("Vn.c1")
        m2y1 = pcy + v1 / 2 + R("Vn.c1")
        bx("Metal2", c2 - m2w / 2, m2y0, c2 + m2w / 2, m2y1, net=no)
        labels[no] = ("Metal2", X(c2), (ncy + pcy) / 2)
        # A: NMOS c1 -> up -> across the channel (a Via1-high strap) -> up to PMOS c3
        bx("Metal1", c1 - pw / 2, ncy - hc, c1 + pw / 2, ncy + hc, net=na)
        bx("Metal1", c1 - hw, ncy - hc, c1 + hw, ay1, net=na)
        bx("Metal1", ax0, ay0, ax1, ay1, net=na)
        bx("Metal1", c3 - hw, ay0, c3 + hw, pcy + hc, net=na)
        bx("Metal1", c3 - pw / 2, pcy - hc, c3 + pw / 2, pcy + hc, net=na)
        labels[na] = ("Metal1", X(g["a_track"]), (ay0 + ay1) / 2)
        # B: NMOS c3 -> right -> up the (Via1-wide) detour -> left above the PMOS strip -> down
        bx("Metal1", c3 - pw / 2, ncy - hc, xd1, ncy + hc, net=nb)
        bx("Metal1", xd0, ncy - hc, xd1, by1, net=nb)
        bx("Metal1", c1 - hw, by0, xd1, by1, net=nb)
        bx("Metal1", c1 - hw, pcy - hc, c1 + hw, by1, net=nb)
        bx("Metal1", c1 - pw / 2, pcy - hc, c1 + pw / 2, pcy + hc, net=nb)
        labels[nb] = ("Metal1", X(g["b_track"]), (ncy + by1) / 2)

    # --- S and Sbar straps joining the halves: both span the same x range (equal length) -----
    s0 = gsb - hc - R("M1.c1")
    for name, (y0, y1) in (("Sbar", g["Sbar_y"]), ("S", g["S_y"])):
        n.box(name, "Metal1", s0, y0, W - s0, y1)
        labels[name] = ("Metal1", W / 2, (y0 + y1) / 2)

    # --- pins, boundary ----------------------------------------------------------------------
    labels["VSS"] = ("Metal1", W / 2, 0)
    labels["VDD"] = ("Metal1", W / 2, H)
    n.pins(labels)
    d.box("prBoundary.boundary", 0, 0, W, H)
    merge_all(ly, top)
    if out:
        out.parent.mkdir(parents=True, exist_ok=True)
        ly.write(str(out))
    return ly


if __name__ == "__main__":
    import sys

    build(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/omtile_plb.gds"))
