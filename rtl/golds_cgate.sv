// Latch-based clock gate: the enable is taken while the clock is low, so the gated clock never glitches.
module golds_cgate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);
  logic open;

  always_latch
    if (!clk) open <= enable;

  assign gclk = clk & open;
endmodule
