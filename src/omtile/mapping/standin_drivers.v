`timescale 1ps/1fs
// STAND-IN edge drivers of the mapped array: behavioural models, NOT cells. The precharge /
// dual-rail input driver leaf cell (single-rail in, dual-rail out) is not built yet (row
// R2-driver of docs/unmet.toml); these modules stand in for it in the netlists of the mapping
// flow (python -m omtile.mapping) so that the PLB protocol can be simulated in Icarus.
//
// PRE = 1 (pre-discharge): a select driver holds both rails at 1 (the PLB's pre-discharge code
// S = Sbar = 1), a data driver holds both rails at 0 (all data rails 0). PRE = 0 (evaluation):
// T = X, F = not X. An X or Z on X or PRE gives X on both rails.

module omtile_standin_select_driver (X, PRE, T, F);
  input X, PRE;
  output T, F;
  assign T = (PRE === 1'b1) ? 1'b1 : (PRE === 1'b0 && (X === 1'b0 || X === 1'b1)) ? X : 1'bx;
  assign F = (PRE === 1'b1) ? 1'b1 : (PRE === 1'b0 && (X === 1'b0 || X === 1'b1)) ? !X : 1'bx;
endmodule

module omtile_standin_data_driver (X, PRE, T, F);
  input X, PRE;
  output T, F;
  assign T = (PRE === 1'b1) ? 1'b0 : (PRE === 1'b0 && (X === 1'b0 || X === 1'b1)) ? X : 1'bx;
  assign F = (PRE === 1'b1) ? 1'b0 : (PRE === 1'b0 && (X === 1'b0 || X === 1'b1)) ? !X : 1'bx;
endmodule
