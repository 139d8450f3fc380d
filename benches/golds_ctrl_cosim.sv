// Scalar-port wrapper that lets ngspice's d_cosim run the controller RTL.
`timescale 1ns / 1ps
module golds_ctrl_cosim (
  input  logic clk, rst_n, fire, low,
  output logic seg1, seg2, seg3, seg4, seg5, psm, code0, code1, code2, wend
);
  logic [5:1] seg;
  logic [2:0] code;

  golds_ctrl controller (.clk, .rst_n, .fire, .low, .seg, .psm, .code, .wend);

  assign {seg5, seg4, seg3, seg2, seg1} = seg;
  assign {code2, code1, code0} = code;
endmodule
