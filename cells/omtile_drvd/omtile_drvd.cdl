* omtile_drvd -- data (and constant) pair driver of the SDMLp array: single-rail X and the phase
* input EV in, the dual-rail pair Y/Ybar out. Pre-discharge (EV = 0): Y = Ybar = 0. Evaluation
* (EV = 1): Y = X, Ybar = not X. Schematic written as SPICE, not derived from the layout.
* Each rail has its own delay chain of two long-channel inverters (EV -> E1A -> EDA for Y,
* EV -> E1B -> EDB for Ybar): N1 = not (X and EV and EDA), Y = not N1 (likewise N2 with XB and
* EDB). The rails rise only after EV and the delayed EV are both high (after the select rails
* have fallen) and fall as soon as EV falls (before the select rails rise): the edge order of
* spec [drivers]; sizes and their figures in omtile_drvd.md.
.SUBCKT omtile_drvd X EV Y Ybar VDD VSS
*.PININFO X:I EV:I Y:O Ybar:O VDD:B VSS:B
* XB = not X
MXBN XB X VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MXBP XB X VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* Y rail: delay chain EV -> E1A -> EDA
MAD1N E1A EV VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.20u ng=1
MAD1P E1A EV VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.20u ng=1
MAD2N EDA E1A VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.20u ng=1
MAD2P EDA E1A VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.20u ng=1
* N1 = not (X and EV and EDA); Y = not N1 (two fingers)
MA1N A1 X VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MA2N A2 EV A1 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MA3N N1 EDA A2 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MA1P N1 X VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MA2P N1 EV VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MA3P N1 EDA VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MYN1 Y N1 VSS VSS sg13_lv_nmos m=1 w=0.885u l=0.13u ng=1
MYN2 Y N1 VSS VSS sg13_lv_nmos m=1 w=0.885u l=0.13u ng=1
MYP1 Y N1 VDD VDD sg13_lv_pmos m=1 w=0.555u l=0.13u ng=1
MYP2 Y N1 VDD VDD sg13_lv_pmos m=1 w=0.555u l=0.13u ng=1
* Ybar rail: delay chain EV -> E1B -> EDB
MBD1N E1B EV VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.20u ng=1
MBD1P E1B EV VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.20u ng=1
MBD2N EDB E1B VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.20u ng=1
MBD2P EDB E1B VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.20u ng=1
* N2 = not (XB and EV and EDB); Ybar = not N2 (two fingers)
MB1N B1 XB VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MB2N B2 EV B1 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MB3N N2 EDB B2 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MB1P N2 XB VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MB2P N2 EV VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MB3P N2 EDB VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MYBN1 Ybar N2 VSS VSS sg13_lv_nmos m=1 w=0.885u l=0.13u ng=1
MYBN2 Ybar N2 VSS VSS sg13_lv_nmos m=1 w=0.885u l=0.13u ng=1
MYBP1 Ybar N2 VDD VDD sg13_lv_pmos m=1 w=0.555u l=0.13u ng=1
MYBP2 Ybar N2 VDD VDD sg13_lv_pmos m=1 w=0.555u l=0.13u ng=1
.ENDS
