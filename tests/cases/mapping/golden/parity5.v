// parity5: structural netlist of the mapped array (python -m omtile.mapping).
// PLB instances of omtile_plb (cells/omtile_plb/omtile_plb.v); edge drivers are the behavioural STAND-INS
// of src/omtile/mapping/standin_drivers.v until the dual-rail input driver cell exists.
// PRE = 1: pre-discharge (select pairs 1/1, data pairs 0/0); PRE = 0: evaluation.
// Each output leaves as a pair: <out> and <out>_bar.
`timescale 1ps/1fs
module parity5 (a, b, c, d, e, PRE, parity5, parity5_bar);
  input a, b, c, d, e, PRE;
  output parity5, parity5_bar;
  wire g_in0_t, g_in0_f;
  omtile_standin_select_driver drv_in0 (.X(a), .PRE(PRE), .T(g_in0_t), .F(g_in0_f));
  wire g_in1_t, g_in1_f;
  omtile_standin_select_driver drv_in1 (.X(b), .PRE(PRE), .T(g_in1_t), .F(g_in1_f));
  wire g_in2_t, g_in2_f;
  omtile_standin_select_driver drv_in2 (.X(c), .PRE(PRE), .T(g_in2_t), .F(g_in2_f));
  wire g_in3_t, g_in3_f;
  omtile_standin_select_driver drv_in3 (.X(d), .PRE(PRE), .T(g_in3_t), .F(g_in3_f));
  wire g_in4_t, g_in4_f;
  omtile_standin_select_driver drv_in4 (.X(e), .PRE(PRE), .T(g_in4_t), .F(g_in4_f));
  wire g_cd_t, g_cd_f;
  omtile_standin_data_driver drv_cd (.X(1'b1), .PRE(PRE), .T(g_cd_t), .F(g_cd_f));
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
