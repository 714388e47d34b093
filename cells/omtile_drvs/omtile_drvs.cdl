* omtile_drvs -- select pair driver of the SDMLp array: single-rail X and the phase input EV in,
* the dual-rail pair Y/Ybar out. Pre-discharge (EV = 0): Y = Ybar = 1. Evaluation (EV = 1):
* Y = X, Ybar = not X. Schematic written as SPICE, not derived from the layout.
* EVD is EV through a delay chain; ENB = not (EV or EVD): the rails resolve as soon as EV rises
* (early in evaluation, before the data rails rise) and return to 1 only after EV and EVD are
* both low (late in pre-discharge, after the data rails have fallen): the edge order of spec
* [drivers].
.SUBCKT omtile_drvs X EV Y Ybar VDD VSS
*.PININFO X:I EV:I Y:O Ybar:O VDD:B VSS:B
* XB = not X
MXBN XB X VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MXBP XB X VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* delay chain EV -> E1 -> EVD
MD1N E1 EV VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MD1P E1 EV VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MD2N EVD E1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MD2P EVD E1 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* ENB = not (EV or EVD)
MEAN ENB EV VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MEBN ENB EVD VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MEAP ENB EV NE VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MEBP NE EVD VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* N1 = not (X or ENB) = XB and not ENB; Y = not N1
MA1N N1 X VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MA2N N1 ENB VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MA1P N1 X NA VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MA2P NA ENB VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MYN Y N1 VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MYP Y N1 VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
* N2 = not (XB or ENB); Ybar = not N2
MB1N N2 XB VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MB2N N2 ENB VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MB1P N2 XB NB VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MB2P NB ENB VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MYBN Ybar N2 VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MYBP Ybar N2 VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
.ENDS
