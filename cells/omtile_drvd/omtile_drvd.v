`timescale 1ps/1fs
// omtile_drvd -- behavioural model of the data pair driver of the SDMLp array.
// Schematic: cells/omtile_drvd/omtile_drvd.cdl. The logic sign-off compares the transistor simulation
// against this model.
//
// Supplies: VDD and VSS are omitted from the port list, as in the Liberty view; instantiate the
// cell by its logic ports X EV Y Ybar.
//
//   EV = 0  pre-discharge: both rails 0, whatever X
//   EV = 1  evaluation: Y = X, Ybar = not X (X or Z on X gives X on both)
//   X or Z on EV: X on both
module omtile_drvd (X, EV, Y, Ybar);
  input  X, EV;
  output Y, Ybar;

  assign Y    = (EV === 1'b0) ? 1'b0 : (EV === 1'b1 && (X === 1'b0 || X === 1'b1)) ? X : 1'bx;
  assign Ybar = (EV === 1'b0) ? 1'b0 : (EV === 1'b1 && (X === 1'b0 || X === 1'b1)) ? ~X : 1'bx;

// specify: generated from the Liberty, do not edit below
  specify
    // delays in ps at input slew 50 ps and load 5 fF, bilinear in the
    // Liberty cell_rise/cell_fall tables: typ from omtile_typ_1p20V_25C, max from omtile_slow_1p08V_125C;
    // min = typ (no fast corner yet).
    (X => Y) = (248.436:248.436:404.373, 156.572:156.572:238.346);
    (EV => Y) = (354.871:354.871:575.510, 111.435:111.435:163.465);
    (X => Ybar) = (303.345:303.345:491.269, 190.825:190.825:296.623);
    (EV => Ybar) = (355.610:355.610:576.922, 111.312:111.312:163.293);
  endspecify
// specify: end

endmodule
