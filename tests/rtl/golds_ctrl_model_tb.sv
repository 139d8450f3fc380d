// Self-checking testbench of golds_ctrl closed around the real-number model of the stage.
`timescale 1ns / 1ps

module golds_ctrl_model_tb;

  localparam real PERIOD = 25.0;         // decision strobe in ns
  localparam int  WINDOW = 64;           // decisions per window
  localparam real MARGIN = 0.05;         // share of an edge inside which either code is allowed
  localparam int  SETTLE = 8;            // windows before a code is judged
  localparam int  JUDGED = 4;            // windows judged at each staircase load
  localparam int  HELD   = 32;           // windows watched at a band edge

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        load = 0.0;

  logic       fire, low, psm, wend;
  logic [5:1] seg;
  logic [2:0] code;
  real        vout;

  golds_model plant (.clk, .seg, .load, .fire, .low, .vout);
  golds_ctrl  dut (.clk, .rst_n, .fire, .low, .seg, .psm, .code, .wend);

  always #(PERIOD / 2) clk = ~clk;

  // CHECKS
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %t: %s (load %0.0f uA, code %0d seg %b)", $time, what, load * 1e6, code, seg);
    end
  endtask

  // BANDS
  int edges_ua [5] = '{250, 500, 1000, 1500, 2000};

  function automatic int band_code(input real load_ua);
    band_code = 0;
    foreach (edges_ua[j])
      if (load_ua >= edges_ua[j]) band_code = j + 1;
  endfunction

  function automatic bit allowed(input int code_now, input real load_ua);
    if (code_now == band_code(load_ua)) return 1'b1;
    foreach (edges_ua[j])
      if ((load_ua - edges_ua[j]) ** 2 <= (MARGIN * edges_ua[j]) ** 2 && (code_now == j || code_now == j + 1))
        return 1'b1;
    return 1'b0;
  endfunction

  // WINDOW MONITOR
  // Every window that no low decision restarted must hold exactly WINDOW decisions.
  event window_end;
  int   since_wend = 0;
  bit   spacing_known = 1'b0;
  bit   low_in_window = 1'b0;

  always @(posedge clk)
    if (!rst_n) spacing_known = 1'b0;
    else begin
      since_wend++;
      if (low) low_in_window = 1'b1;
      if (wend) begin
        if (spacing_known && !low_in_window)
          check(since_wend == WINDOW, $sformatf("window of %0d decisions", since_wend));
        spacing_known = 1'b1;
        since_wend    = 0;
        low_in_window = 1'b0;
        -> window_end;
      end
    end

  task automatic windows(input int count);
    repeat (count) @(window_end);
    #1;
  endtask

  // CODE CHANGES
  int      changes = 0;
  realtime last_change = 0;

  always @(code) begin
    changes++;
    last_change = $realtime;
  end

  task automatic set_load(input real load_ua);
    @(negedge clk);
    load = load_ua * 1e-6;
  endtask

  // STAIRCASE STEP
  task automatic staircase(input int load_ua);
    bit ok = 1'b1;
    bit in_psm = 1'b1;
    set_load(load_ua);
    windows(SETTLE);
    repeat (JUDGED) begin
      windows(1);
      ok     &= allowed(code, load_ua);
      in_psm &= psm === 1'b1 && seg === 5'b00000;
    end
    check(ok, $sformatf("staircase at %0d uA gives the band code %0d", load_ua, band_code(load_ua)));
    if (band_code(load_ua) == 0 && load_ua < (1.0 - MARGIN) * edges_ua[0])
      check(in_psm, $sformatf("PSM with the kept-on segment alone at %0d uA", load_ua));
  endtask

  // BAND EDGE HOLD
  task automatic edge_hold(input int edge_ua, input int start_ua);
    bit ok = 1'b1;
    set_load(start_ua);
    windows(SETTLE);
    set_load(edge_ua);
    windows(SETTLE);
    changes = 0;
    repeat (HELD) begin
      windows(1);
      ok &= allowed(code, edge_ua);
    end
    check(changes <= 1, $sformatf("%0d code changes in %0d windows at %0d uA from %0d uA",
                                  changes, HELD, edge_ua, start_ua));
    check(ok, $sformatf("code at the %0d uA edge from %0d uA", edge_ua, start_ua));
  endtask

  // SEQUENCE
  int      loads_ua [12] = '{3000, 2500, 2000, 1800, 1500, 1000, 750, 500, 300, 250, 100, 50};
  realtime step_time;
  bit      low_held;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    #1;

    // Reset with a low decision held: 8 mA is above the capacity of code 5, so VOUT
    // cannot climb from zero to the low trip.
    plant.restart(0.0);
    load = 8e-3;
    low_held = 1'b1;
    repeat (6) begin
      @(negedge clk);
      low_held &= low === 1'b1;
      check(seg === 5'b00011 && code === 3'd2 && psm === 1'b0 && wend === 1'b0,
            "reset holds code 2 (seg 00011) against a low decision");
    end
    check(low_held, "low decision held through reset");
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    check(seg === 5'b00011, "code 2 kept while the release is synchronised");
    @(posedge clk);
    #1;
    check(low === 1'b1 && seg === 5'b11111, "low held through reset sets seg 11111 on the third edge");

    // Staircase down and back up
    foreach (loads_ua[i]) staircase(loads_ua[i]);
    for (int i = 10; i >= 0; i--) staircase(loads_ua[i]);

    // Step from PSM at 0.1 mA to 1.8 mA
    staircase(100);
    check(psm === 1'b1, "PSM before the step");
    set_load(1800);
    step_time = $realtime;
    repeat (400) begin
      @(posedge clk);
      #1;
      if (low === 1'b1) break;
    end
    check(low === 1'b1, "the step reaches the low trip");
    check(plant.segments == 6, "the low decision fires with six segments");
    @(posedge clk);
    #1;
    check(seg === 5'b11111 && code === 3'd5 && psm === 1'b0,
          "PSM left for seg 11111 on the edge that samples the low decision");
    #10us;
    windows(SETTLE);
    check(last_change - step_time <= 10us,
          $sformatf("code settles within 10 us of the step (last change after %0.2f us)",
                    (last_change - step_time) / 1us));
    check(code === 3'(band_code(1800)), "code after the step is the band code at 1.8 mA");

    // Each band edge held, reached from below and from above
    foreach (edges_ua[j]) begin
      edge_hold(edges_ua[j], edges_ua[j] * 8 / 10);
      edge_hold(edges_ua[j], edges_ua[j] * 12 / 10);
    end

    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  // A hang ends the run with a failure line of its own.
  initial begin
    #3ms;
    $display("FAIL: time-out");
    $display("failures = %0d", failed + 1);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish(0);
  end

endmodule
