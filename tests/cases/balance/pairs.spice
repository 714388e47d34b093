* Balance test case, written as SPICE, not derived from a layout: a cell of three dual-rail
* pairs (O/Obar gated, S/Sbar, A/Abar) and two supplies. The fields in braces are the
* couplings each test sets (tests/test_coupling.py); a line whose field is left out is dropped
* (the coupling is then absent, as kpex writes no line for a coupling it does not find).
.SUBCKT cell O Obar S Sbar A Abar VDD VSS
X$1 O S A VSS sg13_lv_nmos w=3e-07 l=1.3e-07
X$2 Obar S Abar VSS sg13_lv_nmos w=3e-07 l=1.3e-07
Cext_1 O VSS {O_VSS}f
Cext_2 Obar VSS {Obar_VSS}f
Cext_3 S VSS {S_VSS}f
Cext_4 Sbar VSS {Sbar_VSS}f
Cext_5 A VSS 0.40f
Cext_6 Abar VSS 0.40f
Cext_7 O S {O_S}f
Cext_8 Obar Sbar {Obar_Sbar}f
Cext_9 O Sbar {O_Sbar}f
Cext_10 Obar S {Obar_S}f
Cext_11 A S {A_S}f
Cext_12 Abar Sbar {Abar_Sbar}f
Cext_13 A Sbar {A_Sbar}f
Cext_14 Abar S {Abar_S}f
Cext_15 O A 0.05f
Cext_16 Obar Abar 0.05f
Cext_17 S Sbar 0.2f
Cext_18 VDD VSS 0.1f
Cext_19 O VDD 0.02f
Cext_20 Obar VDD 0.02f
.ENDS cell
