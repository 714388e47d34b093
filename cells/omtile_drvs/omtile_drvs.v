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
  specify
    // delays in ps at input slew 50 ps and load 5 fF, bilinear in the
    // Liberty cell_rise/cell_fall tables: typ from omtile_typ_1p20V_25C, max from omtile_slow_1p08V_125C;
    // min = typ (no fast corner yet).
    (X => Y) = (125.685:125.685:192.910, 171.937:171.937:263.160);
    (EV => Y) = (306.020:306.020:488.558, 193.596:193.596:297.126);
    (X => Ybar) = (191.355:191.355:299.559, 209.620:209.620:323.281);
    (EV => Ybar) = (307.575:307.575:491.234, 195.091:195.091:299.730);
  endspecify
// specify: end

endmodule
