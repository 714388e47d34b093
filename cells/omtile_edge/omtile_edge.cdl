* omtile_edge -- edge (end-cap and tap) cell of an Omtile row, schematic written as SPICE.
* No devices. The ntap1 and ptap1 of the cell are drawn without the kit's tap labels ("well",
* "sub!"), so the kit LVS extracts no ntap1/ptap1 device for them: each tap joins its well to
* its rail (NWell to VDD, substrate to VSS) as a connection, as in the kit's standard cells.
* This file is not derived from the layout.
.SUBCKT omtile_edge VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
