"""omtile_plb: the SDMLp programmable logic block, one differential pass-transistor 2:1 mux.

Circuit (hand-written schematic: cells/omtile_plb/omtile_plb.cdl):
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
    rows are mirrored, sharing rails, taps and NWell;
  * the template's dual-rail global pairs pass through: Metal2 vertical, Metal3 horizontal.
Every coordinate comes from the template numbers in the spec and the kit's rule values.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import spec, tech
from .common import Painter, merge_all, new_layout

R = tech.rule


def geometry() -> dict:
    """All derived coordinates of the PLB, by name (also used by the datasheet and tests)."""
    t = spec.load()["template"]
    p = spec.generated_by(__name__)
    W, H = t["pitch_x"], t["pitch_y"]
    cnt = R("Cnt.a")
    hc = cnt / 2
    act_enc = R("Cnt.c")
    m1w, m1s, m1s_wide = R("M1.a"), R("M1.b"), R("M1.e")
    m1_end = R("M1.c1")
    v1 = R("V1.a")
    v1_enc, v1_end = R("V1.c"), R("V1.c1")
    L = p["l"]
    g = {}
    g["W"], g["H"] = W, H
    g["half"] = W / 2
    # contacted poly pitch: contact, two contact-to-gate spaces, one gate
    cp = cnt + 2 * R("Cnt.f") + L
    g["cp"] = cp
    pad_w = cnt + 2 * m1_end                      # contact pad with end-caps left and right
    opad_w = v1 + 2 * v1_end                      # contact + Via1 pad (Via1 end-caps left/right)
    # x: the B detour of the O half and its mirror image (Bbar) keep M1.b across the centre line
    xd_off = pad_w / 2 + m1s + m1w / 2            # B detour centre from the A/B column
    c1 = W / 2 - (2 * cp + xd_off + m1w / 2 + m1s / 2)
    c1 = round(round(c1 / tech.grid()) * tech.grid(), 6)
    g["cols"] = [c1, c1 + cp, c1 + 2 * cp]       # A, O, B columns of the O half (NMOS order)
    g["gates"] = [c1 + cp / 2, c1 + 1.5 * cp]    # Sbar, S
    g["xd"] = c1 + 2 * cp + xd_off               # B detour
    # y, bottom up
    rail = t["rail_width"]
    tap_h = t["tap_height"]
    g["rail"] = rail
    g["tap_h"] = tap_h
    # tap contacts sit a half contact space from the edge so that mirrored rows keep Cnt.b
    g["tap_cy"] = R("Cnt.b") / 2 + hc
    assert g["tap_cy"] + hc <= rail / 2, "rail must cover the tap contacts"
    assert g["tap_cy"] + hc + act_enc <= tap_h + 1e-9, "tap strip must enclose its contacts"
    # S strap bottom: a template number, at least M1.e from the (wide) VSS rail; set so that
    # C(S) and C(Sbar) balance (the S strap sees the rail, the Sbar strap the NMOS pads)
    y_s = p["s_strap_y0"]
    assert y_s >= rail / 2 + m1s_wide - 1e-9, "S strap closer to the VSS rail than M1.e"
    g["S_y"] = (y_s, y_s + m1w)
    y_sb = g["S_y"][1] + m1s
    g["Sbar_y"] = (y_sb, y_sb + m1w)
    # NMOS strip: its contact-on-poly (Sbar strap) keeps Cnt.e from the Activ
    yn0 = g["Sbar_y"][1] + R("Cnt.e")
    wn, wp = p["w_nmos"], p["w_pmos"]
    g["nmos_y"] = (yn0, yn0 + wn)
    ncy = yn0 + wn / 2
    g["ncy"] = ncy
    # Sbar strap to the O pad (contact + Via1) and to the A/B pads
    # O pads (contact + Via1): centred on the contact below, grown upwards to the M1.d area
    opad_lo = v1 / 2 + v1_enc
    opad_h = max(2 * opad_lo, R("M1.d") / opad_w)
    opad_h = round(-(-opad_h // tech.grid()) * tech.grid(), 6)
    assert ncy - opad_lo - g["Sbar_y"][1] >= m1s - 1e-9
    # channel: A crosses above the NMOS O pad
    ya = ncy - opad_lo + opad_h + m1s
    g["A_y"] = (ya, ya + m1w)
    # PMOS strip from the NWell edge
    nw0 = t["nwell_y0"]
    assert nw0 - g["nmos_y"][1] >= R("NW.d") - 1e-9, "NWell too close to the NMOS strip"
    yp0 = nw0 + R("NW.c")
    g["pmos_y"] = (yp0, yp0 + wp)
    pcy = yp0 + wp / 2
    g["pcy"] = pcy
    assert pcy - opad_lo - g["A_y"][1] >= m1s - 1e-9, "A crossing too close to the PMOS pads"
    assert pcy - hc - g["A_y"][1] >= m1s - 1e-9
    yb = max(pcy - opad_lo + opad_h, pcy + hc) + m1s
    g["Btop_y"] = (yb, yb + m1w)
    assert H - rail / 2 - g["Btop_y"][1] >= m1s_wide - 1e-9, "tile too short for the B detour"
    g["pad_w"], g["opad_w"], g["opad_h"], g["opad_lo"] = pad_w, opad_w, opad_h, opad_lo
    g["poly_pad"] = cnt + 2 * R("Cnt.d")
    g["nwell_y0"] = nw0
    return g


def build(out: Path | None = None) -> kdb.Layout:
    s = spec.load()
    t, p = s["template"], spec.generated_by(__name__)
    g = geometry()
    ly = new_layout()
    top = ly.create_cell(p["name"])
    d = Painter(ly, top)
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

    # --- rails, taps, wells, implant ------------------------------------------------------
    d.box("Metal1", 0, -rail / 2, W, rail / 2)                     # VSS
    d.box("Metal1", 0, H - rail / 2, W, H + rail / 2)              # VDD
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
    d.box("pSD", -enc_p, t["psd_pmos_y0"], W + enc_p, t["psd_pmos_y1"])

    # --- the two halves --------------------------------------------------------------------
    names = [("A", "B", "O"), ("Abar", "Bbar", "Obar")]
    c1, c2, c3 = g["cols"]
    gsb, gs = g["gates"]
    yn0, yn1 = g["nmos_y"]
    yp0, yp1 = g["pmos_y"]
    ncy, pcy = g["ncy"], g["pcy"]
    pw = g["pad_w"]
    for h, (na, nb, no) in enumerate(names):
        # the Obar half is the mirror image of the O half about the tile's vertical centre line
        X = (lambda x: x) if h == 0 else (lambda x: W - x)

        def bx(layer, x0, y0, x1, y1):
            d.box(layer, X(x0), y0, X(x1), y1)

        def pn(layer, name, x0, y0, x1, y1):
            a, b = sorted((X(x0), X(x1)))
            d.pin(layer, name, a, y0, b, y1)

        def sq(layer, x, y, size):
            d.square(layer, X(x), y, size)

        x1, x2, x3 = c1, c2, c3
        xsb, xs = gsb, gs
        xd = g["xd"]
        ax0, ax1 = x1 - hc - act_enc, x3 + hc + act_enc
        bx("Activ", ax0, yn0, ax1, yn1)
        bx("Activ", ax0, yp0, ax1, yp1)
        # gates: both reach down to the level of the (lower) S strap, so that the S and Sbar
        # gates carry the same poly; Sbar contacts its strap, S its own; both up past the PMOS
        bx("GatPoly", xsb - L / 2, g["S_y"][0] + hc - pp / 2, xsb + L / 2, yp1 + ext)
        bx("GatPoly", xs - L / 2, g["S_y"][0] + hc - pp / 2, xs + L / 2, yp1 + ext)
        for x, (ys0, _ys1) in ((xsb, g["Sbar_y"]), (xs, g["S_y"])):
            cy = ys0 + hc
            sq("GatPoly", x, cy, pp)
            sq("Cont", x, cy, cnt)
        # diffusion contacts
        for x in (x1, x2, x3):
            sq("Cont", x, ncy, cnt)
            sq("Cont", x, pcy, cnt)
        # O: contact + Via1 pads on both strips, Metal2 between them (the output pin)
        oh, ow, olo = g["opad_h"], g["opad_w"], g["opad_lo"]
        for cy in (ncy, pcy):
            bx("Metal1", x2 - ow / 2, cy - olo, x2 + ow / 2, cy - olo + oh)
            sq("Via1", x2, cy, v1)
        m2w = R("Mn.a")
        m2y0 = ncy - v1 / 2 - R("Vn.c1")
        m2y1 = pcy + v1 / 2 + R("Vn.c1")
        bx("Metal2", x2 - m2w / 2, m2y0, x2 + m2w / 2, m2y1)
        pn("Metal2", no, x2 - m2w / 2, m2y0, x2 + m2w / 2, m2y1)
        # A: NMOS x1 -> up -> across the channel -> up to PMOS x3
        bx("Metal1", x1 - pw / 2, ncy - hc, x1 + pw / 2, ncy + hc)
        bx("Metal1", x1 - hw, ncy - hc, x1 + hw, g["A_y"][1])
        bx("Metal1", x1 - hw, g["A_y"][0], x3 + hw, g["A_y"][1])
        bx("Metal1", x3 - hw, g["A_y"][0], x3 + hw, pcy + hc)
        bx("Metal1", x3 - pw / 2, pcy - hc, x3 + pw / 2, pcy + hc)
        pn("Metal1", na, x1 - hw, g["A_y"][0], x3 + hw, g["A_y"][1])
        # B: NMOS x3 -> right -> up the detour -> left above the PMOS strip -> down to x1
        bx("Metal1", x3 - pw / 2, ncy - hc, xd + hw, ncy + hc)
        bx("Metal1", xd - hw, ncy - hc, xd + hw, g["Btop_y"][1])
        bx("Metal1", x1 - hw, g["Btop_y"][0], xd + hw, g["Btop_y"][1])
        bx("Metal1", x1 - hw, pcy - hc, x1 + hw, g["Btop_y"][1])
        bx("Metal1", x1 - pw / 2, pcy - hc, x1 + pw / 2, pcy + hc)
        pn("Metal1", nb, xd - hw, ncy - hc, xd + hw, g["Btop_y"][1])

    # --- S and Sbar straps joining the halves: both span the same x range (equal length) -----
    s0 = gsb - hc - R("M1.c1")
    for name, (y0, y1) in (("Sbar", g["Sbar_y"]), ("S", g["S_y"])):
        d.box("Metal1", s0, y0, W - s0, y1)
        d.pin("Metal1", name, s0, y0, W - s0, y1)

    # --- template dual-rail global pairs (pass-through, not connected to the PLB) ----------
    gw = t["global_width"]
    for x in t["m2_global_x"]:
        d.box("Metal2", x - gw / 2, 0, x + gw / 2, H)
    for y in t["m3_global_y"]:
        d.box("Metal3", 0, y - gw / 2, W, y + gw / 2)

    # --- supply pins, boundary ---------------------------------------------------------------
    d.pin("Metal1", "VSS", 0, -rail / 2, W, rail / 2)
    d.pin("Metal1", "VDD", 0, H - rail / 2, W, H + rail / 2)
    d.box("prBoundary.boundary", 0, 0, W, H)
    merge_all(ly, top)
    if out:
        out.parent.mkdir(parents=True, exist_ok=True)
        ly.write(str(out))
    return ly


if __name__ == "__main__":
    import sys

    build(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/omtile_plb.gds"))
