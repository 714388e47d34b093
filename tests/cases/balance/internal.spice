* Balance test case, written as SPICE, not derived from a layout: a driver-like cell (ports
* X EV Y Ybar VDD VSS, pair Y/Ybar) with internal nets as kpex writes unlabelled nets
* (\$3, \$4, \$7; the tests name \$3 and \$4 N1 and N2, as the LVS cross-reference would,
* and leave \$7 without a name), couplings to the SPICE ground node 0 and to kpex's
* substrate net sub!.
* The fields in braces are set by tests/test_coupling.py; a line whose field is left out is
* dropped.
.SUBCKT drv X EV Y Ybar VDD VSS
X$1 Y X \$3 VSS sg13_lv_nmos w=3e-07 l=1.3e-07
X$2 Ybar EV \$4 VSS sg13_lv_nmos w=3e-07 l=1.3e-07
Cext_1 Y VSS 0.30f
Cext_2 Ybar VSS 0.30f
Cext_3 \$3 Y 0.02f
Cext_4 \$4 Ybar {n4_Ybar}f
Cext_5 \$3 VSS 0.1f
Cext_6 \$4 VSS {n4_VSS}f
Cext_7 X Y 0.01f
Cext_8 X Ybar 0.01f
Cext_9 \$7 EV 0.03f
Cext_10 \$7 Y {n7_Y}f
Cext_11 Y 0 {Y_gnd}f
Cext_12 Ybar 0 0.01f
Cext_13 Y sub! 0.004f
Cext_14 Ybar sub! 0.004f
Cext_15 VDD VSS 0.1f
Cext_16 Y VDD 0.02f
Cext_17 Ybar VDD 0.02f
.ENDS drv
