// parity5: structural netlist of the mapped array (python -m omtile.mapping).
// PLB instances of omtile_plb (cells/omtile_plb/omtile_plb.v).
// Input drivers: the driver cells omtile_drvs (select pairs: both rails 1 in pre-discharge) and omtile_drvd (data pairs: both rails 0),
// one a global pair, ports by name (X EV Y Ybar; supplies left out, as in their models cells/omtile_drvd/omtile_drvd.v, cells/omtile_drvs/omtile_drvs.v).
// EV = 0: pre-discharge; EV = 1: evaluation (Y = X, Ybar = not X).
// Ports in the order of the drawn array's (omtile.arrays.via_array), its supplies left out: the inputs,
// EV, each output then its complement <out>_bar. The drawn array has no pin for an input that no PLB
// uses; this module has a port for every input of the order.
`timescale 1ps/1fs
module parity5 (a, b, c, d, e, EV, parity5, parity5_bar);
  input a, b, c, d, e, EV;
  output parity5, parity5_bar;
  wire g_in0_t, g_in0_f;
  omtile_drvs drv_in0 (.X(a), .EV(EV), .Y(g_in0_t), .Ybar(g_in0_f));
  wire g_in1_t, g_in1_f;
  omtile_drvs drv_in1 (.X(b), .EV(EV), .Y(g_in1_t), .Ybar(g_in1_f));
  wire g_in2_t, g_in2_f;
  omtile_drvs drv_in2 (.X(c), .EV(EV), .Y(g_in2_t), .Ybar(g_in2_f));
  wire g_in3_t, g_in3_f;
  omtile_drvs drv_in3 (.X(d), .EV(EV), .Y(g_in3_t), .Ybar(g_in3_f));
  wire g_in4_t, g_in4_f;
  omtile_drvs drv_in4 (.X(e), .EV(EV), .Y(g_in4_t), .Ybar(g_in4_f));
  wire g_cd_t, g_cd_f;
  omtile_drvd drv_cd (.X(1'b1), .EV(EV), .Y(g_cd_t), .Ybar(g_cd_f));
  wire o_0_0_t, o_0_0_f;
  wire o_1_0_t, o_1_0_f;
  wire o_2_0_t, o_2_0_f;
  wire o_3_0_t, o_3_0_f;
  wire o_4_0_t, o_4_0_f;
  omtile_plb plb_0_0 (.A(o_1_0_f), .Abar(o_1_0_t), .B(o_1_0_t), .Bbar(o_1_0_f), .S(g_in0_t), .Sbar(g_in0_f), .O(o_0_0_t), .Obar(o_0_0_f));
  omtile_plb plb_1_0 (.A(o_2_0_f), .Abar(o_2_0_t), .B(o_2_0_t), .Bbar(o_2_0_f), .S(g_in1_t), .Sbar(g_in1_f), .O(o_1_0_t), .Obar(o_1_0_f));
  omtile_plb plb_2_0 (.A(o_3_0_f), .Abar(o_3_0_t), .B(o_3_0_t), .Bbar(o_3_0_f), .S(g_in2_t), .Sbar(g_in2_f), .O(o_2_0_t), .Obar(o_2_0_f));
  omtile_plb plb_3_0 (.A(o_4_0_f), .Abar(o_4_0_t), .B(o_4_0_t), .Bbar(o_4_0_f), .S(g_in3_t), .Sbar(g_in3_f), .O(o_3_0_t), .Obar(o_3_0_f));
  omtile_plb plb_4_0 (.A(g_cd_f), .Abar(g_cd_t), .B(g_cd_t), .Bbar(g_cd_f), .S(g_in4_t), .Sbar(g_in4_f), .O(o_4_0_t), .Obar(o_4_0_f));
  assign parity5 = o_0_0_t;
  assign parity5_bar = o_0_0_f;
endmodule
