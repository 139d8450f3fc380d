// Segment and mode controller of the GOLDS converter, clocked once per comparator decision.
module golds_ctrl #(
  // Capacity of each code in uA at tt (PSM, then codes 1 to 5), from open-loop bank
  // runs. CAP_5 sits 19% below its open-loop figure, so that code 5 steps down at
  // 1.8 mA, where isolated fires move smaller packets than back-to-back ones. CAP_4
  // sits 8% below, so that code 4 holds 1.8 mA at fast and 3.3 V, where it counts
  // about 40 fires a window (UP_4 is 42), and at slow, where it counts 31 (DOWN_4 is 29).
  parameter int CAP_PSM = 810,
  parameter int CAP_1   = 1210,
  parameter int CAP_2   = 1750,
  parameter int CAP_3   = 2420,
  parameter int CAP_4   = 3100,
  parameter int CAP_5   = 6000,

  // Lower load edge of each code's band in uA
  parameter int EDGE_1 = 250,
  parameter int EDGE_2 = 500,
  parameter int EDGE_3 = 1000,
  parameter int EDGE_4 = 1500,
  parameter int EDGE_5 = 2000,

  // Hysteresis in counts of the lower code
  parameter int HYSTERESIS = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fire,
  input  logic       low,
  output logic [5:1] seg,
  output logic       psm,
  output logic [2:0] code,
  output logic       wend
);

  // WINDOW AND TABLE SIZES
  localparam int WINDOW   = 64;          // decisions per window
  localparam int QUARTER  = 16;          // decisions per quarter window after a forced exit
  localparam int QUARTERS = 4;           // quarter windows at most before full windows resume
  localparam int RUN      = 15;          // consecutive PSM fires that leave PSM
  localparam int NEVER    = WINDOW + 1;  // a count that no window reaches
  localparam int W        = 7;           // count width, 0 to 64
  localparam int TABLE    = 6 * 5 * W;

  function automatic int capacity(input int k);
    case (k)
      0:       return CAP_PSM;
      1:       return CAP_1;
      2:       return CAP_2;
      3:       return CAP_3;
      4:       return CAP_4;
      default: return CAP_5;
    endcase
  endfunction

  function automatic int band_edge(input int j);
    case (j)
      1:       return EDGE_1;
      2:       return EDGE_2;
      3:       return EDGE_3;
      4:       return EDGE_4;
      default: return EDGE_5;
    endcase
  endfunction

  // COUNT LIMITS
  // At code k a window of c fires estimates the load as c x capacity(k) / WINDOW.
  // Entry (k, j) is the least count whose estimate reaches band_edge(j).
  function automatic logic [TABLE-1:0] edge_table();
    int limit;
    edge_table = '0;
    for (int k = 0; k < 6; k++)
      for (int j = 1; j <= 5; j++) begin
        limit = (WINDOW * band_edge(j) + capacity(k) - 1) / capacity(k);
        if (limit > NEVER) limit = NEVER;
        edge_table[(k * 5 + j - 1) * W +: W] = W'(limit);
      end
  endfunction

  localparam logic [TABLE-1:0] EDGE_COUNT = edge_table();

  function automatic int edge_count(input int k, input int j);
    return int'(EDGE_COUNT[(k * 5 + j - 1) * W +: W]);
  endfunction

  // UP_k is the count whose estimate reaches the next band. DOWN_k sits
  // HYSTERESIS counts of code k-1 below the count that would have stepped
  // code k-1 up, so that DOWN_k x CAP_k <= (UP_(k-1) - HYSTERESIS) x CAP_(k-1).
  function automatic int up_count(input int k);
    return (k < 5) ? edge_count(k, k + 1) : NEVER;
  endfunction

  function automatic int down_count(input int k);
    return (k > 0) ? (up_count(k - 1) - HYSTERESIS) * capacity(k - 1) / capacity(k) : 0;
  endfunction

  function automatic logic [6*W-1:0] limit_row(input bit up);
    for (int k = 0; k < 6; k++)
      limit_row[k * W +: W] = W'(up ? up_count(k) : down_count(k));
  endfunction

  localparam logic [6*W-1:0] UP   = limit_row(1'b1);
  localparam logic [6*W-1:0] DOWN = limit_row(1'b0);

  // ELABORATION CHECKS
  // A move lands on the band code alone, so the band of a count at UP_k must
  // lie above k and the band of a count at DOWN_k below k.
  for (genvar k = 0; k < 6; k++) begin : check
    if (k < 5 && up_count(k) > WINDOW) begin : unreachable_up
      $error("golds_ctrl: a code can never step up");
    end
    if (k > 0 && (down_count(k) < 0 || down_count(k) >= edge_count(k, k))) begin : down_in_band
      $error("golds_ctrl: DOWN_k reaches into the band of code k");
    end
    if (k > 0 && down_count(k) + 1 >= up_count(k)) begin : no_hold_band
      $error("golds_ctrl: DOWN_k and UP_k leave no band to hold");
    end
    if (k > 0 && down_count(k) * capacity(k) > (up_count(k - 1) - HYSTERESIS) * capacity(k - 1)) begin : thin_hysteresis
      $error("golds_ctrl: hysteresis below HYSTERESIS counts");
    end
    if (k > 1 && band_edge(k) <= band_edge(k - 1)) begin : edge_order
      $error("golds_ctrl: band edges must rise");
    end
  end

  // RESET SYNCHRONISER
  logic reset_meta;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // STATE
  // The code is held as its thermometer, so seg comes straight from flops and
  // no decode glitch reaches the level shifters.
  logic [5:0]   decisions;               // decisions of this window so far
  logic [5:0]   fires;                   // fires before the closing decision, so at most 63
  logic         restart;                 // window waits for a quiet decision after a forced exit
  logic [2:0]   quarters;                // quarter windows left, 0 to QUARTERS
  logic [3:0]   run;                     // consecutive fires in PSM, 0 to RUN

  // FORCED EXITS
  // A run of fires leaves PSM for six segments as a low decision does, because the
  // kept-on segment alone can carry most of a large step and VOUT then sags slowly
  // to the low trip. RUN lies above the fires that refill a load pulse of about
  // 100 pC (about 7 at tt and 12 at slow), so such a pulse keeps PSM. The exit takes
  // the decision after the run, so that fire, which arrives late in the decision,
  // stays out of its path.
  logic run_exit;
  logic forced;

  assign run_exit = ~seg[1] & (run == 4'(RUN));
  assign forced   = low | run_exit;

  // WINDOW COUNT
  logic         quarter;
  logic [W-1:0] count;
  logic         closing;

  assign quarter = |quarters;
  assign count   = {1'b0, fires} + W'(fire);
  assign closing = quarter ? decisions[3:0] == 4'(QUARTER - 1) : &decisions;

  // CODE DECODE
  assign code[2] = seg[4];
  assign code[1] = seg[2] & ~seg[4];
  assign code[0] = (seg[1] & ~seg[2]) | (seg[3] & ~seg[4]) | seg[5];
  assign psm     = ~seg[1];
  assign wend    = closing & (~quarter | quarters == 3'd1) & ~forced;

  // NEXT CODE
  logic [2:0] band;
  logic       move;
  logic [5:1] target;

  always_comb begin
    band = '0;
    for (int j = 1; j <= 5; j++)
      if (count >= EDGE_COUNT[(int'(code) * 5 + j - 1) * W +: W]) band = 3'(j);

    for (int k = 1; k <= 5; k++)
      target[k] = band >= 3'(k);
  end

  assign move = count >= UP[code * W +: W] || (seg[1] && count <= DOWN[code * W +: W]);

  // NEXT CODE AFTER A QUARTER
  // Every forced exit sets code 5 and the quarters end at the first move, so a quarter
  // judges code 5 alone. Its count c reads as 4c in a full window, so code 5 steps down
  // when 4c <= DOWN_5, to the band of 4c. A quarter never enters PSM: its count follows
  // a code-5 overshoot, and PSM at a load that then reads zero would leave again on the
  // next run.
  function automatic int quarter_edge(input int j);
    return (edge_count(5, j) + 3) / 4;
  endfunction

  localparam int QUARTER_DOWN = down_count(5) / 4;

  logic [2:0] quarter_band;
  logic       quarter_move;
  logic [5:1] quarter_target;

  always_comb begin
    quarter_band = 3'd1;
    for (int j = 2; j <= 5; j++)
      if (count >= W'(quarter_edge(j))) quarter_band = 3'(j);

    for (int k = 1; k <= 5; k++)
      quarter_target[k] = quarter_band >= 3'(k);
  end

  assign quarter_move = count <= W'(QUARTER_DOWN);

  // CLOCK GATES
  // Only the decision count changes on every edge. The counts and the code get
  // their clock on the edges that can change them, to save controller current.
  logic count_clk;
  logic code_clk;

  golds_cgate count_gate (.clk, .enable(forced | restart | fire | closing | (|run)), .gclk(count_clk));
  golds_cgate code_gate  (.clk, .enable(forced | closing),                           .gclk(code_clk));

  // SEQUENCE
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                                   decisions <= '0;
    else if (forced | restart | (quarter & closing)) decisions <= '0;
    else                                            decisions <= decisions + 1'b1;

  always_ff @(posedge count_clk or negedge reset_n)
    if (!reset_n)                      run <= '0;
    else if (~seg[1] & fire & ~forced) run <= run + 1'b1;
    else                               run <= '0;

  always_ff @(posedge count_clk or negedge reset_n)
    if (!reset_n) begin
      fires   <= '0;
      restart <= 1'b0;
    end else if (forced) begin
      fires   <= '0;
      restart <= 1'b1;
    end else if (restart) begin
      fires   <= '0;
      restart <= fire;
    end else
      fires   <= closing ? '0 : count[5:0];

  always_ff @(posedge code_clk or negedge reset_n)
    if (!reset_n)                                            seg <= 5'b00011;
    else if (forced)                                         seg <= 5'b11111;
    else if (!restart && closing && quarter && quarter_move) seg <= quarter_target;
    else if (!restart && closing && !quarter && move)        seg <= target;

  // Quarters end at the first one that moves the code.
  always_ff @(posedge code_clk or negedge reset_n)
    if (!reset_n)                            quarters <= '0;
    else if (forced)                         quarters <= 3'(QUARTERS);
    else if (!restart && closing && quarter) quarters <= quarter_move ? '0 : quarters - 1'b1;

endmodule
