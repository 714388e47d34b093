`timescale 1ps/1fs
// omtile_plb -- behavioural model of the SDMLp PLB, a differential pass-transistor 2:1 mux
// ("DPA Resistant Logic Arrays for Security Applications", sections 1.5.4 and 2.3).
// Schematic: cells/omtile_plb/omtile_plb.cdl. This model is the reference the logic sign-off
// compares the transistor simulation against.
//
// Supplies: VDD and VSS are omitted from the port list, as in the Liberty view, which has no
// pg_pin; instantiate the cell by its logic ports A Abar B Bbar S Sbar O Obar.
//
// Select protocol at 1.2 V, applied to each rail (O from A/B, Obar from Abar/Bbar):
//   S Sbar
//   0 1    evaluation: rail = first input  (O = A, Obar = Abar); X/Z input gives X
//   1 0    evaluation: rail = second input (O = B, Obar = Bbar); X/Z input gives X
//   1 1    pre-discharge: both NMOS of the rail conduct and join its two inputs; the rail is
//          their common value when they agree (0 under the protocol, all data rails 0),
//          X when they differ or either is X/Z
//   0 0    not a valid code at 1.2 V: X
//   X/Z on S or Sbar: X
module omtile_plb (A, Abar, B, Bbar, S, Sbar, O, Obar);
  input  A, Abar, B, Bbar, S, Sbar;
  output O, Obar;

  // One rail: in0 is passed when {s, sbar} = 01, in1 when {s, sbar} = 10.
  function rail;
    input s, sbar, in0, in1;
    begin
      case ({s, sbar})
        2'b01:   rail = (in0 === 1'b0 || in0 === 1'b1) ? in0 : 1'bx;
        2'b10:   rail = (in1 === 1'b0 || in1 === 1'b1) ? in1 : 1'bx;
        2'b11:   rail = ((in0 === 1'b0 || in0 === 1'b1) && in0 === in1) ? in0 : 1'bx;
        default: rail = 1'bx;  // 00, or X/Z on s or sbar (case matches X/Z only literally)
      endcase
    end
  endfunction

  assign O    = rail(S, Sbar, A,    B);
  assign Obar = rail(S, Sbar, Abar, Bbar);

// specify: generated from the Liberty, do not edit below
  specify
    // delays in ps at input slew 50 ps and load 5 fF, bilinear in the
    // Liberty cell_rise/cell_fall tables: typ from omtile_typ_1p20V_25C, max from omtile_slow_1p08V_125C;
    // min = typ (no fast corner yet).
    (A => O) = (49.917:49.917:75.460, 45.234:45.234:64.776);
    (B => O) = (50.143:50.143:75.808, 45.405:45.405:65.057);
    if (A&!B) (S => O) = (66.190:66.190:95.012, 53.220:53.220:75.096);
    if (!A&B) (S => O) = (66.550:66.550:95.638, 53.621:53.621:75.781);
    if (A&!B) (Sbar => O) = (66.190:66.190:95.012, 53.220:53.220:75.096);
    if (!A&B) (Sbar => O) = (66.550:66.550:95.638, 53.621:53.621:75.781);
    (Abar => Obar) = (49.917:49.917:75.460, 45.234:45.234:64.776);
    (Bbar => Obar) = (50.143:50.143:75.808, 45.405:45.405:65.057);
    if (!Abar&Bbar) (S => Obar) = (66.550:66.550:95.638, 53.621:53.621:75.781);
    if (Abar&!Bbar) (S => Obar) = (66.190:66.190:95.012, 53.220:53.220:75.096);
    if (!Abar&Bbar) (Sbar => Obar) = (66.550:66.550:95.638, 53.621:53.621:75.781);
    if (Abar&!Bbar) (Sbar => Obar) = (66.190:66.190:95.012, 53.220:53.220:75.096);
  endspecify
// specify: end

endmodule
