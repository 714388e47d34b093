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
