// Self-checking testbench of golds_ctrl: reset, window moves, PSM, the forced exits and their quarter windows.
`timescale 1ns / 1ps

module golds_ctrl_tb;

  localparam real PERIOD = 25.0;         // 40 MHz decision strobe

  logic       clk = 1'b0;
  logic       rst_n;
  logic       fire;
  logic       low;
  logic [5:1] seg, seg_wide;
  logic       psm, psm_wide;
  logic [2:0] code, code_wide;
  logic       wend, wend_wide;

  golds_ctrl dut (
    .clk, .rst_n, .fire, .low, .seg, .psm, .code, .wend
  );

  // A retuned ladder whose code 2 reaches band 5, so that one window moves up three codes
  golds_ctrl #(.CAP_2(2600)) dut_wide (
    .clk, .rst_n, .fire, .low,
    .seg(seg_wide), .psm(psm_wide), .code(code_wide), .wend(wend_wide)
  );

  always #(PERIOD / 2) clk = ~clk;

  // CHECKS
  int passed = 0;
  int failed = 0;
  int unknowns = 0;
  bit watch = 1'b0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ns: %s (code %0d seg %b psm %b wend %b)", $time, what, code, seg, psm, wend);
    end
  endtask

  task automatic expect_code(input int value, input string what);
    check(code === 3'(value) && seg === 5'((1 << value) - 1) && psm === (value == 0), what);
  endtask

  // Every output of both instances is sampled each nanosecond from the first
  // reset on. Icarus 13 can report a fully known concatenation as unknown
  // through $isunknown, so the reduction XOR carries the test instead.
  always #1
    if (watch && (^{seg, psm, code, wend, seg_wide, psm_wide, code_wide, wend_wide}) === 1'bx) begin
      if (unknowns == 0) $display("FAIL at %0t: first unknown output", $time);
      unknowns++;
    end

  // STIMULUS HELPERS
  // Inputs change on the falling edge, away from the sampling edge.
  task automatic decide(input logic f, input logic l);
    @(negedge clk);
    fire = f;
    low  = l;
    @(posedge clk);
    #1;
  endtask

  // A span of decisions with the fires spread evenly. The code must hold until
  // the closing decision and take its new value there. A full window of 64 and
  // the fourth quarter raise wend on their closing decision alone; the first
  // three quarters never do.
  task automatic span(input int length, input int fires, input int end_code, input bit ends,
                      input string what);
    int start_code;
    bit early;
    bit wend_ok;
    start_code = code;
    early   = 1'b0;
    wend_ok = 1'b1;
    for (int i = 0; i < length; i++) begin
      @(negedge clk);
      fire = ((i + 1) * fires / length) != (i * fires / length);
      low  = 1'b0;
      #1;
      if (wend !== (ends && i == length - 1)) wend_ok = 1'b0;
      @(posedge clk);
      #1;
      if (i < length - 1 && code !== 3'(start_code)) early = 1'b1;
    end
    check(wend_ok, {what, ends ? ": wend on the closing decision alone" : ": no wend in the quarter"});
    check(!early, {what, ": code held until the closing decision"});
    expect_code(end_code, what);
  endtask

  task automatic window(input int fires, input int end_code, input string what);
    span(64, fires, end_code, 1'b1, what);
  endtask

  // One of the first three quarter windows after a forced exit
  task automatic quarter(input int fires, input int end_code, input string what);
    span(16, fires, end_code, 1'b0, what);
  endtask

  // The release lands 3 ns after a rising edge, so the next two decide calls
  // fall on the two synchroniser edges.
  task automatic release_reset();
    @(posedge clk);
    fire = 1'b0;
    low  = 1'b0;
    #3;
    rst_n = 1'b1;
  endtask

  task automatic reset_pulse(input real low_ns);
    #(low_ns);
    rst_n = 1'b0;
    #1;
    expect_code(2, "reset asserted without a clock edge");
    check(wend === 1'b0, "wend low in reset");
    #(PERIOD * 3.3);
    release_reset();
  endtask

  // SEQUENCE
  initial begin
    fire  = 1'bx;
    low   = 1'bx;
    rst_n = 1'b0;
    #1;
    watch = 1'b1;

    // Reset with unknown decisions, released between edges
    #(PERIOD * 4.37);
    expect_code(2, "reset gives code 2");
    check(code_wide === 3'd2, "retuned instance resets to code 2");
    release_reset();
    decide(1'b0, 1'b0);
    decide(1'b0, 1'b0);
    expect_code(2, "code 2 after release");

    // Dense fires step up as far as the estimated load reaches
    window(64, 4, "full window at code 2 reaches band 4");
    check(code_wide === 3'd5, "retuned instance jumps from code 2 to code 5");
    window(64, 5, "full window at code 4");
    window(64, 5, "full window at code 5 holds");
    window(30, 5, "30 fires at code 5 hold");

    // Sparse fires step down several codes at once
    window(3, 1, "3 fires at code 5 jump to code 1");
    window(10, 0, "10 fires at code 1 enter PSM");

    // PSM keeps counting and leaves on a full enough window
    window(19, 0, "19 fires in PSM hold");
    window(20, 1, "20 fires in PSM leave for code 1");
    window(26, 1, "26 fires at code 1 hold");
    window(13, 1, "13 fires at code 1 hold");
    window(12, 0, "12 fires at code 1 enter PSM");
    window(2, 0, "2 fires in PSM hold");

    // Low from PSM in mid-window, then a recovery of fires
    for (int i = 0; i < 20; i++) decide(i % 4 == 0, 1'b0);
    decide(1'b1, 1'b1);
    expect_code(5, "low in PSM sets code 5");
    check(wend === 1'b0, "no window end after a low");
    decide(1'b1, 1'b1);
    for (int i = 0; i < 20; i++) decide(1'b1, 1'b0);
    check(wend === 1'b0, "window held while the stage fires after a low");
    expect_code(5, "code 5 held while the stage fires after a low");
    decide(1'b0, 1'b0);

    // The first quarter counts only the fires that follow, scaled by four
    quarter(3, 3, "3 fires in the first quarter step code 5 to code 3");
    window(30, 3, "full window resumes after a quarter that moved the code");

    // Low in PWM on a closing decision, with a second low during the recovery
    for (int i = 0; i < 63; i++) decide(1'b0, 1'b0);
    check(wend === 1'b1, "wend on the closing decision");
    @(negedge clk);
    fire = 1'b1;
    low  = 1'b1;
    #1;
    check(wend === 1'b0, "a low on the closing decision cancels the window end");
    @(posedge clk);
    #1;
    expect_code(5, "low at code 3 sets code 5");
    decide(1'b1, 1'b0);
    decide(1'b0, 1'b1);
    decide(1'b1, 1'b0);
    decide(1'b0, 1'b0);

    // Quarters that keep code 5, four at most, then a full window
    quarter(6, 5, "6 fires in a quarter hold code 5");
    quarter(16, 5, "16 of 16 fires in a quarter hold code 5");
    quarter(8, 5, "8 fires in a quarter hold code 5");
    span(16, 6, 5, 1'b1, "the fourth quarter holds code 5 and ends like a full window");
    window(64, 5, "64 of 64 fires at code 5 hold");
    window(2, 0, "2 fires at code 5 enter PSM");

    // A quiet quarter lands on code 1, not on PSM
    decide(1'b0, 1'b1);
    expect_code(5, "low in PSM sets code 5 again");
    decide(1'b0, 1'b0);
    quarter(0, 1, "a quiet quarter after a low lands on code 1");
    window(12, 0, "12 fires at code 1 enter PSM");

    // Runs of fires in PSM
    for (int i = 0; i < 14; i++) decide(1'b1, 1'b0);
    decide(1'b0, 1'b0);
    expect_code(0, "a run of 14 fires holds PSM");
    for (int i = 0; i < 15; i++) decide(1'b1, 1'b0);
    expect_code(0, "15 fires of a new run hold PSM up to the 15th");
    decide(1'b0, 1'b0);
    expect_code(5, "the decision after the 15th fire in a row leaves PSM for code 5");
    check(wend === 1'b0, "no window end on a run exit");
    decide(1'b1, 1'b0);
    decide(1'b0, 1'b0);
    quarter(2, 2, "2 fires in the quarter after a run exit step to code 2");
    window(3, 0, "3 fires at code 2 enter PSM");

    // A run exit on the closing decision of a PSM window
    for (int i = 0; i < 64; i++) begin
      @(negedge clk);
      fire = i >= 48 || (i % 8 == 0 && i < 40);
      low  = 1'b0;
      #1;
      if (i == 63) check(wend === 1'b0, "a run exit on the closing decision cancels the window end");
      @(posedge clk);
      #1;
      if (i < 63) expect_code(0, "PSM held until the run reaches six");
    end
    expect_code(5, "a run exit on the closing decision sets code 5");
    decide(1'b0, 1'b0);
    quarter(1, 1, "1 fire in the quarter steps code 5 to code 1");
    window(10, 0, "10 fires at code 1 enter PSM");
    for (int i = 0; i < 3; i++) decide(1'b1, 1'b0);

    // Reset asserted between edges from PSM; the first two edges after release stay in reset
    reset_pulse(7.1);
    decide(1'b0, 1'b1);
    decide(1'b0, 1'b1);
    expect_code(2, "low ignored while the release is synchronised");
    decide(1'b0, 1'b1);
    expect_code(5, "low acts on the third edge after release");

    $display("reset_unknowns = %0d", unknowns);
    check(unknowns == 0, "no unknown output from the first reset on");
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Long hangs end the run with a failure line of their own.
  initial begin
    #(PERIOD * 2000);
    $display("FAIL: time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
