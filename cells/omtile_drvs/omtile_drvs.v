`timescale 1ps/1fs
// omtile_drvs -- behavioural model of the select pair driver of the SDMLp array.
// Schematic: cells/omtile_drvs/omtile_drvs.cdl. The logic sign-off compares the transistor simulation
// against this model.
//
// Supplies: VDD and VSS are omitted from the port list, as in the Liberty view; instantiate the
// cell by its logic ports X EV Y Ybar.
//
//   EV = 0  pre-discharge: both rails 1, whatever X
//   EV = 1  evaluation: Y = X, Ybar = not X (X or Z on X gives X on both)
//   X or Z on EV: X on both
module omtile_drvs (X, EV, Y, Ybar);
  input  X, EV;
  output Y, Ybar;

  assign Y    = (EV === 1'b0) ? 1'b1 : (EV === 1'b1 && (X === 1'b0 || X === 1'b1)) ? X : 1'bx;
  assign Ybar = (EV === 1'b0) ? 1'b1 : (EV === 1'b1 && (X === 1'b0 || X === 1'b1)) ? ~X : 1'bx;

// specify: generated from the Liberty, do not edit below
// specify: end

endmodule
