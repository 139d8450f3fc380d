// Load sweep of the real-number model, segmented by golds_ctrl against six segments held on.
`timescale 1ns / 1ps

module golds_sweep;

  localparam real PERIOD  = 25.0;        // decision strobe in ns
  localparam int  WINDOW  = 64;          // decisions per controller window
  localparam int  SETTLE  = 24;          // windows from reset before measuring
  localparam int  MEASURE = 64;          // windows measured

  int loads_ua [12] = '{50, 100, 250, 300, 500, 750, 1000, 1500, 1800, 2000, 2500, 3000};

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        load = 0.0;

  // SEGMENTED
  logic       fire, low, psm, wend;
  logic [5:1] seg;
  logic [2:0] code;
  real        vout;

  golds_model segmented (.clk, .seg, .load, .fire, .low, .vout);
  golds_ctrl  ctrl (.clk, .rst_n, .fire, .low, .seg, .psm, .code, .wend);

  // ALL SEGMENTS ON
  logic       fire_allon, low_allon;
  real        vout_allon;

  golds_model allon (.clk, .seg(5'b11111), .load, .fire(fire_allon), .low(low_allon), .vout(vout_allon));

  always #(PERIOD / 2) clk = ~clk;

  task automatic report(input int load_ua, input string mode, input int code_now);
    real eff, v;
    int  fire_count, decision_count;
    if (mode == "segmented") begin
      eff = segmented.efficiency();
      v   = segmented.vout_mean();
      fire_count     = segmented.fires;
      decision_count = segmented.decisions;
    end else begin
      eff = allon.efficiency();
      v   = allon.vout_mean();
      fire_count     = allon.fires;
      decision_count = allon.decisions;
    end
    $display("model load_ua=%0d mode=%s eff_pct=%0.2f vout_v=%0.4f code=%0d fires=%0d decisions=%0d",
             load_ua, mode, 100.0 * eff, v, code_now, fire_count, decision_count);
  endtask

  // SWEEP
  // Both models restart at VREF with the controller in reset, and inputs
  // change on the falling edge, away from the decisions.
  initial begin
    #1;
    foreach (loads_ua[i]) begin
      @(negedge clk);
      rst_n = 1'b0;
      load  = loads_ua[i] * 1e-6;
      segmented.restart(segmented.vref);
      allon.restart(allon.vref);
      repeat (2) @(negedge clk);
      rst_n = 1'b1;

      repeat (SETTLE * WINDOW) @(negedge clk);
      segmented.clear();
      allon.clear();
      repeat (MEASURE * WINDOW) @(negedge clk);

      report(loads_ua[i], "segmented", code);
      report(loads_ua[i], "allon", 5);
    end
    $display("model done");
    $finish(0);
  end

endmodule
