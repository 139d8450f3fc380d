// The stimulus of golds_ctrl_netlist.sp on the RTL, printing the codes that the deck expects.
`timescale 1ps/1ps
module golds_ctrl_netlist_tb;
  logic clk = 0;
  logic rst_n = 0;
  logic fire = 0;
  logic low = 0;
  logic [5:1] seg;
  logic psm;
  logic [2:0] code;
  logic wend;

  golds_ctrl dut (.*);

  // CLOCK AND RESET
  initial begin
    #12500;
    forever begin
      clk = 1;
      #12300 clk = 0;
      #12700;
    end
  end

  initial #103000 rst_n = 1;

  // DECISIONS
  initial begin
    #150000 fire = 1;
    #1725000 fire = 0;
    #1475000 fire = 1;
    #425000 fire = 0;
    #75000 fire = 1;
    #75000 fire = 0;
    #275000 fire = 1;
    #1200000 fire = 0;
    #575000 fire = 1;
    #100000 fire = 0;
    #50000 fire = 1;
    #150000 fire = 0;
    #275000 fire = 1;
    #50000 fire = 0;
  end

  initial begin
    #5975000 low = 1;
    #25000 low = 0;
  end

  // CODES AT THE DECK'S SAMPLE TIMES
  initial begin
    #140000 $display("code_reset = %0d", code);
    #1612500 $display("code_w1 = %0d", code);
    #1600000 $display("code_w2 = %0d", code);
    $display("psm_w2 = %0d", psm);
    #400000 $display("code_run = %0d", code);
    #450000 $display("code_q1 = %0d", code);
    #1600000 $display("code_w4 = %0d", code);
    #200000 $display("code_low = %0d", code);
    #900000 $display("code_q2 = %0d", code);
    $finish;
  end
endmodule
