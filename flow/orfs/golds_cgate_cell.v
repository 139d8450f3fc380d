module golds_cgate_cell (
  input  clk,
  input  enable,
  output gclk
);
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gclk));
endmodule
