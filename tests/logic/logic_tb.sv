// The logic around the real-number model: calibration, codes on a photocurrent ramp, and reset.
// COMPARATORS sets the variant: 15 on the 1/I law, 31 (log5) on the log law.
`timescale 1ns / 1ps

module logic_tb #(
  parameter int COMPARATORS = 15
);

  localparam int      CASES            = 3;
  localparam realtime HALF_PERIOD      = 500ns;
  localparam int      CAL_LIMIT        = 32;
  localparam real     VREF_LAW         = 0.09;
  localparam real     LSB              = 1e-3;
  localparam real     TIA_RT           = 144e3;
  localparam int      CODE_BITS        = $clog2(COMPARATORS + 1);
  localparam bit      LOG_LAW          = COMPARATORS == 31;
  // Log law: transition 1 at 96 mV, each code a factor R_LAW = 15^(1/30)
  localparam real     FIRST_LAW        = 0.096;
  localparam real     R_LAW            = 15.0 ** (1.0 / 30.0);
  localparam int      SAMPLES_PER_CODE = 29;
  localparam int      SAMPLES          = COMPARATORS * SAMPLES_PER_CODE + 3;
  localparam int      RESET_CODE       = LOG_LAW ? 20 : 10;
  localparam int      RESET_SAMPLE     = RESET_CODE * SAMPLES_PER_CODE + 7;

  localparam string PARAMS [CASES] = LOG_LAW ? '{
    "tests/cases/model_params_log5_ideal.txt",
    "tests/cases/model_params_log5_ends.txt",
    "tests/cases/model_params_log5_rounding.txt"
  } : '{
    "tests/cases/model_params_ideal.txt",
    "tests/cases/model_params_ends.txt",
    "tests/cases/model_params_rounding.txt"
  };

  // Samples this close to a transition, in local steps, are not judged. The ideal case is
  // trimmed exactly; the others keep up to half an LSB, 0.078 step at transition 1 of the 1/I
  // law and 0.059 step at every transition of the log law.
  localparam real MARGIN [CASES] = '{0.02, 0.1, 0.1};

  if (COMPARATORS != 15 && COMPARATORS != 31) begin : g_no_law
    $error("logic_tb: no law for %0d comparators", COMPARATORS);
  end

  bit                       clk;
  logic                     rst_n;
  real                      iin;
  logic [COMPARATORS-1:0]   cmp      [CASES];
  logic [5*COMPARATORS-1:0] trim     [CASES];
  logic                     cal      [CASES];
  logic                     cal_done [CASES];
  logic [CODE_BITS-1:0]     code     [CASES];
  real                      tia_out  [CASES];

  real                      offset [CASES][1:COMPARATORS];
  logic [5*COMPARATORS-1:0] trimmed [CASES];
  int                       failures = 0;
  int                       judged = 0;

  for (genvar i = 0; i < CASES; i++) begin : g_case
    boaflash_model #(.COMPARATORS(COMPARATORS), .PARAMS(PARAMS[i])) model (
      .iin, .clk, .cal(cal[i]), .trim(trim[i]), .out(cmp[i]), .tia_out(tia_out[i])
    );

    boaflash_logic #(.COMPARATORS(COMPARATORS)) dut (
      .clk, .rst_n, .cmp(cmp[i]), .trim(trim[i]), .cal(cal[i]), .cal_done(cal_done[i]),
      .code(code[i])
    );

    // Planted offsets in LSB, from the model's thresholds at trim code 0
    initial
      #1ns for (int n = 1; n <= COMPARATORS; n++)
        offset[i][n] = model.vos[n] / LSB + 15.5;
  end

  always #(HALF_PERIOD) clk = ~clk;

  task automatic fail(int i, string what);
    failures++;
    $display("FAIL at %0t, %s: %s", $realtime, PARAMS[i], what);
  endtask

  // Ladder input at a position x in codes: 16 Vref / (16 - x), or 96 mV x 15^((x - 1)/30) for log5
  function automatic real position_v(real x);
    if (LOG_LAW)
      return FIRST_LAW * R_LAW ** (x - 1.0);
    return 16.0 * VREF_LAW / (16.0 - x);
  endfunction

  // Law at the ladder input
  function automatic real law(int n);
    if (LOG_LAW)
      return position_v(real'(n));
    return 16.0 * VREF_LAW / real'(16 - n);
  endfunction

  function automatic int law_code(real v);
    int c = 0;
    for (int n = 1; n <= COMPARATORS; n++)
      if (v > law(n))
        c++;
    return c;
  endfunction

  // Distance from the nearest transition in local steps, the top taking the code below's width
  function automatic real steps_from_transition(real v);
    real nearest = 1e9;
    for (int n = 1; n <= COMPARATORS; n++) begin
      real step = n == COMPARATORS ? law(n) - law(n - 1) : law(n + 1) - law(n);
      real distance = (v > law(n) ? v - law(n) : law(n) - v) / step;
      if (distance < nearest)
        nearest = distance;
    end
    return nearest;
  endfunction

  // Code that the search must find, from the rounding rule
  function automatic int expected_code(real os);
    int c = int'($ceil(15.0 - os));
    return c < 0 ? 0 : c > 31 ? 31 : c;
  endfunction

  // Ramp sample k, uniform in codes (1/V, or log V for log5) from the bottom of code 0 to 0.09
  // code above the top transition
  function automatic real ramp_volts(int k);
    return position_v((real'(k) + 0.5) / real'(SAMPLES_PER_CODE));
  endfunction

  task automatic check_reset(string when);
    for (int i = 0; i < CASES; i++) begin
      if (cal[i] !== 1'b1 || cal_done[i] !== 1'b0)
        fail(i, $sformatf("%s: cal %b cal_done %b", when, cal[i], cal_done[i]));
      if (trim[i] !== {COMPARATORS{5'b10000}})
        fail(i, $sformatf("%s: trims not at 10000", when));
      if (code[i] !== '0)
        fail(i, $sformatf("%s: code %0d", when, code[i]));
    end
  endtask

  // With cal_done high, code is the ones count of the decision before the edge; cmp holds that
  // decision from the falling edge until the next one.
  task automatic check_code_follows(string when);
    for (int i = 0; i < CASES; i++)
      if (cal_done[i] === 1'b1 && code[i] !== CODE_BITS'($countones(cmp[i])))
        fail(i, $sformatf("%s: code %0d with cal_done, comparators %b", when, code[i], cmp[i]));
  endtask

  // Release reset between edges, then count edges to cal_done with code held at 0
  task automatic calibrate(string when);
    int edges = 0;
    int done_at [CASES] = '{default: 0};
    bit all_done;

    #200ns rst_n = 1'b1;
    do begin
      @(posedge clk) #1ns;
      edges++;
      all_done = 1'b1;
      check_code_follows(when);
      for (int i = 0; i < CASES; i++)
        if (cal_done[i] === 1'b1) begin
          // The input is mid-range, so the first code is far from 0.
          if (done_at[i] == 0 && code[i] === '0)
            fail(i, $sformatf("%s: code 0 on the edge where cal_done rose", when));
          if (done_at[i] == 0)
            done_at[i] = edges;
          if (cal[i] !== 1'b0)
            fail(i, $sformatf("%s: cal %b with cal_done", when, cal[i]));
        end else begin
          all_done = 1'b0;
          if (code[i] !== '0)
            fail(i, $sformatf("%s: code %0d before cal_done, edge %0d", when, code[i], edges));
        end
    end while (!all_done && edges <= CAL_LIMIT);

    for (int i = 0; i < CASES; i++) begin
      if (done_at[i] == 0)
        fail(i, $sformatf("%s: not done %0d edges after reset release", when, CAL_LIMIT));
      else
        $display("%s, %s: done %0d edges after reset release", when, PARAMS[i], done_at[i]);
      trimmed[i] = trim[i];
    end
  endtask

  task automatic check_trims(string when);
    for (int i = 0; i < CASES; i++)
      for (int n = 1; n <= COMPARATORS; n++) begin
        int found = int'(trim[i][5 * (n - 1) +: 5]);
        if (found != expected_code(offset[i][n]))
          fail(i, $sformatf("%s: comparator %0d, offset %0.2f LSB, code %0d, expected %0d",
                            when, n, offset[i][n], found, expected_code(offset[i][n])));
      end
  endtask

  task automatic check_codes(real sampled [CASES]);
    for (int i = 0; i < CASES; i++)
      if (steps_from_transition(sampled[i]) > MARGIN[i]) begin
        judged++;
        if (int'(code[i]) != law_code(sampled[i]))
          fail(i, $sformatf("ladder input %0.3f mV: code %0d, law %0d",
                            sampled[i] * 1e3, code[i], law_code(sampled[i])));
      end
  endtask

  task automatic check_held(string when);
    for (int i = 0; i < CASES; i++)
      if (trim[i] !== trimmed[i] || cal[i] !== 1'b0 || cal_done[i] !== 1'b1)
        fail(i, $sformatf("%s: trims moved or calibration restarted", when));
  endtask

  // One sample a cycle: iin after the rising edge, decision on the falling edge, code on the next
  task automatic ramp(int first, int last);
    real sampled [CASES];
    for (int k = first; k < last; k++) begin
      @(posedge clk) #1ns;
      if (k > first)
        check_codes(sampled);
      check_code_follows("ramp");
      check_held("ramp");
      iin = ramp_volts(k) / TIA_RT;
      @(negedge clk) #1ns;
      sampled = tia_out;
    end
    @(posedge clk) #1ns check_codes(sampled);
    check_code_follows("ramp");
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Calibrate with the input mid-range, so the first code after it is far from 0
    iin = 0.5 / TIA_RT;
    rst_n = 1'b1;
    #10ns rst_n = 1'b0;
    @(posedge clk) #1ns check_reset("first reset");
    repeat (2) @(posedge clk);
    #1ns calibrate("first calibration");
    check_trims("first calibration");
    ramp(0, RESET_SAMPLE);

    // Reset in mid-run, between edges, with code 10 (20 for log5)
    #300ns rst_n = 1'b0;
    #1ns check_reset("reset asserted mid-run");
    repeat (3) @(posedge clk);
    #1ns check_reset("reset held mid-run");
    calibrate("calibration after the mid-run reset");
    check_trims("calibration after the mid-run reset");
    ramp(RESET_SAMPLE, SAMPLES);

    $display("ramp: %0d samples judged against the law", judged);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
