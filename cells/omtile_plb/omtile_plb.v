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
    (A => O) = (49.715:49.715:75.116, 45.077:45.077:64.516);
    (B => O) = (49.990:49.990:75.539, 45.284:45.284:64.856);
    if (A&!B) (S => O) = (66.074:66.074:94.812, 53.118:53.118:74.920);
    if (!A&B) (S => O) = (66.445:66.445:95.457, 53.531:53.531:75.626);
    if (A&!B) (Sbar => O) = (66.074:66.074:94.812, 53.118:53.118:74.920);
    if (!A&B) (Sbar => O) = (66.445:66.445:95.457, 53.531:53.531:75.626);
    (Abar => Obar) = (49.715:49.715:75.116, 45.077:45.077:64.516);
    (Bbar => Obar) = (49.990:49.990:75.539, 45.284:45.284:64.856);
    if (!Abar&Bbar) (S => Obar) = (66.445:66.445:95.457, 53.531:53.531:75.626);
    if (Abar&!Bbar) (S => Obar) = (66.074:66.074:94.812, 53.118:53.118:74.920);
    if (!Abar&Bbar) (Sbar => Obar) = (66.445:66.445:95.457, 53.531:53.531:75.626);
    if (Abar&!Bbar) (Sbar => Obar) = (66.074:66.074:94.812, 53.118:53.118:74.920);
  endspecify
// specify: end

endmodule
