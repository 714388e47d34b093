`timescale 1ps/1fs
// omtile_edge -- the edge (end-cap and tap) cell of an Omtile row: a physical cell with no logic.
// Schematic: cells/omtile_edge/omtile_edge.cdl (no devices). An empty module, as is usual for a
// physical-only cell: a netlist that instantiates it (the array) elaborates; it drives nothing.
// Supplies are omitted from the port list, as in the other models of the library.
module omtile_edge ();
endmodule
