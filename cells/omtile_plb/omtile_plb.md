SDMLp PLB of "DPA Resistant Logic Arrays for Security Applications" (sections 1.5.4 and 2.3):
one differential pass-transistor 2:1 mux. Per rail an NMOS and a PMOS pass device per data input
(the document's m1, m2, m7, m8 and m3, m4, m9, m10): evaluation gives O = Sbar.A + S.B and
Obar = Sbar.Abar + S.Bbar; A = Inp_0, B = Inp_1.

**Select protocol changed for 1.2 V.** The document pre-discharges with S = Sbar = 0, so that
only the PMOS devices carry the rails down. At 1.2 V a PMOS passes a low only to about
|Vtp|: the kit notes measure 0.53 V after 1 ns and 0.35 V after 100 ns at tt, and a rail left
near 0.5 V makes the next cycle's charge depend on the previous output (21-32 % spread of the
per-cycle charge). Omtile pre-discharges with **S = Sbar = 1 and all data rails 0**: both NMOS
of each rail conduct and pass a full 0, with no extra device and no extra wire. S = Sbar = 0 is
neither pre-discharge nor valid (the Verilog model gives X). The upstream rails must be 0 in
pre-discharge (SDMLp's wave of zeros); driving them is the input driver's job (not built yet).

Devices: W and L from the cell's table (w_nmos, w_pmos, l): the least W that holds a contact
(Cnt.a plus twice Cnt.c) and the least L.

**Tile width and pins a router reaches.** The tile of commit 3696ca3 was 3.84 x 3.36 = 12.90 um2,
but OpenROAD found no access point on six of its eight signal pins (0.16 um Metal1 strips, and
B/Bbar under a Metal2 global pair drawn in the leaf). The redrawn tile puts O and Obar on the
kit's Metal2 tracks, makes the S, Sbar and A straps as tall (and the B detours as wide) as a Via1
landing (V1.a + 2 V1.c = 0.21 um), makes each signal pin shape the whole metal of its net, and
leaves the dual-rail global pairs to the array (no floating metal in a leaf). At 3.84 um the two
mirrored B detours would need 2 x 0.21 um plus M1.b between them where 0.05 um is left once O sits
on its track, so the pitch is the next multiple of 0.48 um: 4.32 x 3.36 = 14.52 um2. The kit's
sg13g2_mux2_1 (one single-rail mux) is 4.80 x 3.78 = 18.14 um2; this tile holds two (O and Obar).
