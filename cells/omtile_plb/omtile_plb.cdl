* omtile_plb -- SDMLp PLB: differential pass-transistor 2:1 mux, schematic written as SPICE.
* "DPA Resistant Logic Arrays for Security Applications", sections 1.5.4 and 2.3: NMOS
* evaluation devices m1, m2, m7, m8 and PMOS devices m3, m4, m9, m10.
* Evaluation (S, Sbar complementary):  O = Sbar.A + S.B     Obar = Sbar.Abar + S.Bbar
* Pre-discharge at 1.2 V: S = Sbar = 1 with A, Abar, B, Bbar = 0 (both NMOS of each rail on,
* so O and Obar discharge fully through NMOS); S = Sbar = 0 is not a valid code at 1.2 V.
* This file is not derived from the layout.
.SUBCKT omtile_plb A Abar B Bbar S Sbar O Obar VDD VSS
*.PININFO A:I Abar:I B:I Bbar:I S:I Sbar:I O:O Obar:O VDD:B VSS:B
* O rail
MM1 O Sbar A VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MM2 O S B VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MM3 O S A VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MM4 O Sbar B VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* Obar rail
MM7 Obar Sbar Abar VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MM8 Obar S Bbar VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MM9 Obar S Abar VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MM10 Obar Sbar Bbar VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
.ENDS
