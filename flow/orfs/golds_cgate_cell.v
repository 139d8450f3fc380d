// The kit's integrated clock gate, put in place of each golds_cgate by the flow.
module golds_cgate_cell (
  input  clk,
  input  enable,
  output gclk
);
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gclk));
endmodule
