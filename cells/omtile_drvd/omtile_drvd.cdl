* omtile_drvd -- data (and constant) pair driver of the SDMLp array: single-rail X and the phase
* input EV in, the dual-rail pair Y/Ybar out. Pre-discharge (EV = 0): Y = Ybar = 0. Evaluation
* (EV = 1): Y = X, Ybar = not X. Schematic written as SPICE, not derived from the layout.
* EVD is EV through a delay chain: the rails rise only after EV and EVD are both high (late in
* evaluation, after the select rails have settled) and fall as soon as EV falls (early in
* pre-discharge, before the select rails rise): the edge order of spec [drivers].
.SUBCKT omtile_drvd X EV Y Ybar VDD VSS
*.PININFO X:I EV:I Y:O Ybar:O VDD:B VSS:B
* XB = not X
MXBN XB X VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MXBP XB X VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* delay chain EV -> E1 -> EVD
MD1N E1 EV VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MD1P E1 EV VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MD2N EVD E1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MD2P EVD E1 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* N1 = not (X and EV and EVD); Y = not N1
MA1N N1 X NA1 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MA2N NA1 EV NA2 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MA3N NA2 EVD VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MA1P N1 X VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MA2P N1 EV VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MA3P N1 EVD VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MYN Y N1 VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MYP Y N1 VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
* N2 = not (XB and EV and EVD); Ybar = not N2
MB1N N2 XB NB1 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MB2N NB1 EV NB2 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MB3N NB2 EVD VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MB1P N2 XB VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MB2P N2 EV VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MB3P N2 EVD VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MYBN Ybar N2 VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MYBP Ybar N2 VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
.ENDS
