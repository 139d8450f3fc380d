// Counter of rising clock edges, with scalar outputs for ngspice's d_cosim.
`timescale 1ns / 1ps
module edge_counter (
  input  logic clk,
  output logic q0, q1, q2, q3, q4, q5, q6
);
  logic [6:0] count = '0;

  always_ff @(posedge clk) count <= count + 1'b1;

  assign {q6, q5, q4, q3, q2, q1, q0} = count;
endmodule
