* Balance test case, written as SPICE: a capacitor line without its value (must fail).
.SUBCKT cell O Obar VSS
X$1 O Obar VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07
Cext_1 O VSS 0.30f
Cext_2 Obar VSS
Cext_3 O Obar 0.05f
.ENDS cell
