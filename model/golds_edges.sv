// Band-edge search of the real-number model: does the segmented converter settle on one code
// at every load, or alternate between two codes window after window?
//
// For each load on a grid, three histories lead into it, because a band edge with hysteresis
// can hold either code depending on where it came from:
//   reset  the controller leaves reset at this load (code 2, VOUT at VREF)
//   above  8 windows at 3 mA first, then the load steps down to this one
//   below  8 windows at 0.05 mA first (PSM), then the load steps up to this one
// After the step the run settles for SETTLE windows and then records the code at each of the
// last TAIL window ends. A load alternates when those codes are not all the same.
`timescale 1ns / 1ps

module golds_edges;

  localparam real PERIOD = 25.0;         // decision strobe in ns
  localparam int  BEFORE = 8;            // windows at the load that comes first
  localparam int  SETTLE = 24;           // windows after the step before recording
  localparam int  TAIL   = 32;           // windows recorded

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        load = 0.0;

  logic       fire, low, psm, wend;
  logic [5:1] seg;
  logic [2:0] code;
  real        vout;

  golds_model plant (.clk, .seg, .load, .fire, .low, .vout);
  golds_ctrl  ctrl (.clk, .rst_n, .fire, .low, .seg, .psm, .code, .wend);

  always #(PERIOD / 2) clk = ~clk;

  int load_from_ua, load_to_ua, load_step_ua;

  task automatic required_int(input string name, output int value);
    if (!$value$plusargs({name, "=%d"}, value))
      $fatal(1, "golds_edges: +%s= is required (integer uA)", name);
  endtask

  // one window: the controller's own window ends are counted, so the count follows the
  // controller's restarts after a low decision
  task automatic windows(input int n);
    repeat (n) @(posedge wend);
  endtask

  task automatic run_one(input int load_ua, input string history);
    int   codes [TAIL];
    int   changes, lows;
    real  v_min, v_max, v_sum;
    int   samples;
    string seen;

    @(negedge clk);
    rst_n = 1'b0;
    plant.restart(plant.vref);
    if (history == "above")      load = 3000e-6;
    else if (history == "below") load = 50e-6;
    else                         load = load_ua * 1e-6;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    if (history != "reset") begin
      windows(BEFORE);
      @(negedge clk);
      load = load_ua * 1e-6;
    end
    windows(SETTLE);

    changes = 0;
    lows    = 0;
    v_min   = 1e9;
    v_max   = -1e9;
    v_sum   = 0.0;
    samples = 0;
    for (int w = 0; w < TAIL; w++) begin
      fork
        begin
          @(posedge wend);
        end
        begin
          forever begin
            @(negedge clk);
            if (vout < v_min) v_min = vout;
            if (vout > v_max) v_max = vout;
            v_sum += vout;
            samples++;
            if (low) lows++;
          end
        end
      join_any
      disable fork;
      @(negedge clk);
      codes[w] = int'(code);
      if (w > 0 && codes[w] != codes[w - 1]) changes++;
    end
    seen = "";
    for (int w = 0; w < TAIL; w++) seen = {seen, $sformatf("%0d", codes[w])};
    $display("edges load_ua=%0d history=%s changes=%0d codes=%s lows=%0d vout_min=%0.4f vout_max=%0.4f vout_mean=%0.4f",
             load_ua, history, changes, seen, lows, v_min, v_max, v_sum / samples);
  endtask

  initial begin
    required_int("load_from_ua", load_from_ua);
    required_int("load_to_ua", load_to_ua);
    required_int("load_step_ua", load_step_ua);
    if (load_step_ua <= 0 || load_to_ua < load_from_ua)
      $fatal(1, "golds_edges: the load grid is empty");
    #1;
    for (int l = load_from_ua; l <= load_to_ua; l += load_step_ua) begin
      run_one(l, "reset");
      run_one(l, "above");
      run_one(l, "below");
    end
    $display("edges done");
    $finish(0);
  end

endmodule
