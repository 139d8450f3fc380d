// Real-number model of the GOLDS 2:1 stage and its comparators, one step per decision.
module golds_model (
  input  logic       clk,                // decision strobe, one rising edge per T_DEC
  input  logic [5:1] seg,                // thermometer code from golds_ctrl
  input  real        load,               // I_LOAD in A
  output logic       fire,
  output logic       low,
  output real        vout
);

  localparam real T_DEC     = 25e-9;     // one decision, half a 20 MHz cycle
  localparam real LOW_RATIO = 0.96;

  // PARAMETERS
  real vin, vref, cfly, cout, r_ssl, c_bp, i_q_vin, i_ctrl;
  real r_fsl  [1:6];                     // indexed by segments on
  real q_gate [1:6];

  task automatic required(input string name, input bit positive, output real value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "golds_model: +%s= is required (SI units)", name);
    if ($sscanf(text, "%f", value) != 1)
      $fatal(1, "golds_model: +%s=%s is not a number", name, text);
    if (positive && value <= 0.0)
      $fatal(1, "golds_model: +%s=%g must be above zero", name, value);
    if (!positive && value < 0.0)
      $fatal(1, "golds_model: +%s=%g must not be negative", name, value);
  endtask

  // Cfly enters the steps only through the fitted R_SSL, but every run must state it.
  initial begin
    required("vin",     1, vin);
    required("vref",    1, vref);
    required("cfly",    1, cfly);
    required("cout",    1, cout);
    required("r_ssl",   0, r_ssl);
    for (int n = 1; n <= 6; n++) required($sformatf("r_fsl%0d", n), 1, r_fsl[n]);
    required("c_bp",    0, c_bp);
    for (int n = 1; n <= 6; n++) required($sformatf("q_gate%0d", n), 0, q_gate[n]);
    required("i_q_vin", 0, i_q_vin);
    required("i_ctrl",  0, i_ctrl);
    if (vref >= vin / 2.0)
      $fatal(1, "golds_model: +vref=%g must sit below VIN/2 = %g", vref, vin / 2.0);
  end

  // OUTPUT IMPEDANCE
  function automatic real r_out(input int n);
    return $sqrt(r_ssl * r_ssl + r_fsl[n] * r_fsl[n]);
  endfunction

  // STATE AND ACCUMULATORS
  real v = 0.0;                          // VOUT before this decision's packet
  bit  forced = 1'b0;                    // VIN-side six-segment force after a low
  int  segments;                         // segments on for the last decision
  real q_in, q_load, v_sum;
  int  fires, decisions;

  task automatic restart(input real v_start);
    v      = v_start;
    vout   = v_start;
    forced = 1'b0;
    clear();
  endtask

  task automatic clear();
    q_in      = 0.0;
    q_load    = 0.0;
    v_sum     = 0.0;
    fires     = 0;
    decisions = 0;
  endtask

  initial clear();

  // DECISION STEP
  always @(posedge clk) begin
    real q_fire;
    bit  fire_now, low_now;

    // decisions on VOUT before the packet
    fire_now = v < vref;
    low_now  = v < LOW_RATIO * vref;

    // a low forces six segments until seg reads 11111
    if (low_now)              forced = 1'b1;
    else if (seg == 5'b11111) forced = 1'b0;
    segments = forced ? 6 : 1 + $countones(seg);

    decisions++;
    v_sum  += v;
    q_load += load * T_DEC;
    q_in   += i_q_vin * T_DEC;                         // quiescent

    if (fire_now) begin
      q_fire = (vin / 2.0 - v) * T_DEC / r_out(segments);  // gross charge of one fire
      q_in  += q_fire / 2.0;                           // ideal 2:1 input charge
      q_in  += q_gate[segments];                       // gate drive
      v     += (q_fire - c_bp * v / 2.0) / cout;       // less the bottom plate
      fires++;
    end
    v -= (load + i_ctrl) * T_DEC / cout;               // load and controller

    fire <= fire_now;
    low  <= low_now;
    vout <= v;
  end

  // WINDOW FIGURES
  function automatic real vout_mean();
    return v_sum / decisions;
  endfunction

  // VOUT_mean x I_LOAD x t over VIN x Q_in
  function automatic real efficiency();
    return vout_mean() * q_load / (vin * q_in);
  endfunction

endmodule
