* Balance test case, written as SPICE: a capacitance with an unknown unit (must fail).
.SUBCKT cell O Obar VSS
X$1 O Obar VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07
Cext_1 O VSS 0.30f
Cext_2 Obar VSS 0.30q
.ENDS cell
