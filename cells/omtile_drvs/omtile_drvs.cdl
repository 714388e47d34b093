* omtile_drvs -- select pair driver of the SDMLp array: single-rail X and the phase input EV in,
* the dual-rail pair Y/Ybar out. Pre-discharge (EV = 0): Y = Ybar = 1. Evaluation (EV = 1):
* Y = X, Ybar = not X. Schematic written as SPICE, not derived from the layout.
* ENB = not EV, made by two NMOS in parallel (a fast fall when EV rises) and two PMOS in series
* (a slow rise when EV falls). N1 = not (X or ENB), Y = not N1; N2 = not (XB or ENB), Ybar = not N2.
* The rails resolve three stages after EV rises (before the data driver's rails rise) and return
* to 1 after the slow ENB rise (after the data driver's rails have fallen): the edge order of
* spec [drivers]; sizes and their figures in omtile_drvs.md.
.SUBCKT omtile_drvs X EV Y Ybar VDD VSS
*.PININFO X:I EV:I Y:O Ybar:O VDD:B VSS:B
* XB = not X
MXBN XB X VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MXBP XB X VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* ENB = not EV (NMOS in parallel, PMOS in series)
ME1N ENB EV VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
ME2N ENB EV VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
ME1P NE EV VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
ME2P ENB EV NE VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* N1 = not (X or ENB); Y = not N1 (two fingers)
MA1N N1 X VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MA2N N1 ENB VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MA1P NA X VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MA2P N1 ENB NA VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MYN1 Y N1 VSS VSS sg13_lv_nmos m=1 w=0.885u l=0.13u ng=1
MYN2 Y N1 VSS VSS sg13_lv_nmos m=1 w=0.885u l=0.13u ng=1
MYP1 Y N1 VDD VDD sg13_lv_pmos m=1 w=0.555u l=0.13u ng=1
MYP2 Y N1 VDD VDD sg13_lv_pmos m=1 w=0.555u l=0.13u ng=1
* N2 = not (XB or ENB); Ybar = not N2 (two fingers)
MB1N N2 XB VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MB2N N2 ENB VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MB1P NB XB VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MB2P N2 ENB NB VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MYBN1 Ybar N2 VSS VSS sg13_lv_nmos m=1 w=0.885u l=0.13u ng=1
MYBN2 Ybar N2 VSS VSS sg13_lv_nmos m=1 w=0.885u l=0.13u ng=1
MYBP1 Ybar N2 VDD VDD sg13_lv_pmos m=1 w=0.555u l=0.13u ng=1
MYBP2 Ybar N2 VDD VDD sg13_lv_pmos m=1 w=0.555u l=0.13u ng=1
.ENDS
