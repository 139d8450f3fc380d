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
  // Every window that no forced exit (a low decision or a run of fires in PSM) restarted
  // must hold exactly WINDOW decisions. Forced exits are counted for the step cases, and a
  // low that comes while the window still waits for its first quiet decision belongs to the
  // exit before it.
  event window_end;
  int   since_wend = 0;
  bit   spacing_known = 1'b0;
  bit   forced_in_window = 1'b0;
  int   forced_exits = 0;
  int   run_exits = 0;

  always @(posedge clk)
    if (!rst_n) spacing_known = 1'b0;
    else begin
      since_wend++;
      if (dut.forced) begin
        forced_in_window = 1'b1;
        if (!dut.restart) forced_exits++;
        if (dut.run_exit) run_exits++;
      end
      if (wend) begin
        if (spacing_known && !forced_in_window)
          check(since_wend == WINDOW, $sformatf("window of %0d decisions", since_wend));
        spacing_known    = 1'b1;
        since_wend       = 0;
        forced_in_window = 1'b0;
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

  // STEP FROM PSM
  // From steady PSM at 0.1 mA to load_ua: at most one forced exit, and the code settles on the
  // band code within 10 us. A prompt step must leave PSM for seg 11111 within 20 decisions.
  realtime step_time;

  task automatic step_from_psm(input int load_ua, input bit prompt, output bit by_low);
    bit left = 1'b0;
    staircase(100);
    check(psm === 1'b1, $sformatf("PSM before the step to %0d uA", load_ua));
    set_load(load_ua);
    step_time = $realtime;
    forced_exits = 0;
    run_exits = 0;
    by_low = 1'b0;
    repeat (20) begin
      @(posedge clk);
      by_low = low === 1'b1;
      #1;
      if (seg === 5'b11111) begin
        left = 1'b1;
        break;
      end
    end
    if (prompt)
      check(left, $sformatf("a step to %0d uA leaves PSM for seg 11111 within 20 decisions", load_ua));
    #10us;
    windows(SETTLE);
    check(forced_exits <= 1, $sformatf("%0d forced exits on a step to %0d uA", forced_exits, load_ua));
    check(last_change - step_time <= 10us,
          $sformatf("code settles within 10 us of a step to %0d uA (last change after %0.2f us)",
                    load_ua, (last_change - step_time) / 1us));
    check(allowed(code, load_ua), $sformatf("band code after a step to %0d uA", load_ua));
  endtask

  // SEQUENCE
  int      loads_ua [12] = '{3000, 2500, 2000, 1800, 1500, 1000, 750, 500, 300, 250, 100, 50};
  bit      low_held;
  bit      by_low;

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

    // Steps from PSM. At 1 mA the kept-on segment nearly carries the load and fires 15 times in
    // a row before VOUT reaches the low trip; at 3 mA the low decision comes first and forces six
    // segments. The 1.8 mA step of the specification leaves within 20 decisions either way.
    step_from_psm(1000, 1'b0, by_low);
    check(run_exits == 1 && forced_exits == 1, "a step to 1000 uA leaves PSM once, on a run of fires");
    step_from_psm(1800, 1'b1, by_low);
    step_from_psm(3000, 1'b1, by_low);
    check(by_low && plant.segments == 6, "a step to 3000 uA leaves PSM on the low decision, six segments forced");

    // A pulse of 3 mA for 40 ns (120 pC) in PSM at 0.1 mA is refilled by a short run, and PSM holds
    staircase(100);
    forced_exits = 0;
    set_load(3000);
    #40ns;
    set_load(100);
    windows(2);
    check(forced_exits == 0 && psm === 1'b1, "a 120 pC load pulse in PSM keeps PSM");

    // Loads that PSM nearly carries give long runs and small counts after the code-5 overshoot
    for (int load_ua = 500; load_ua <= 1200; load_ua += 50) step_from_psm(load_ua, 1'b0, by_low);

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
