// The logic around the real-number model: calibration, codes on a photocurrent ramp, sleep and
// reset. COMPARATORS sets the variant: 15 on the 1/I law, 31 (log5) on the log law.
`timescale 1ns / 1ps

module logic_tb #(
  parameter int COMPARATORS = 15,
  parameter int WAKE = 16
);

  localparam int      CASES            = 3;
  localparam realtime HALF_PERIOD      = 500ns;
  localparam realtime PERIOD           = 2 * HALF_PERIOD;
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
  localparam int      SLEEP_SAMPLE     = RESET_SAMPLE / 2;
  // Rising edges from the fall of sleep (the first after it is 1): ready with the trims kept, and
  // cal_done after a calibration that runs after the count
  localparam int      WAKE_EDGE        = WAKE + 3;
  localparam int      RECAL_EDGE       = WAKE_EDGE + 10;
  localparam real     WAKE_BUDGET      = 20.0;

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
  bit                       clk_run = 1'b1;
  logic                     rst_n;
  logic                     sleep;
  real                      iin;
  logic [COMPARATORS-1:0]   cmp         [CASES];
  logic [5*COMPARATORS-1:0] trim        [CASES];
  logic                     cal         [CASES];
  logic                     cal_done    [CASES];
  logic                     ready       [CASES];
  logic [CODE_BITS-1:0]     code        [CASES];
  real                      tia_out     [CASES];
  logic                     front_ready [CASES];

  real                      offset [CASES][1:COMPARATORS];
  logic [5*COMPARATORS-1:0] trimmed [CASES];
  int                       failures = 0;
  int                       judged = 0;

  // The decision before each rising edge: the model's ladder input and whether its front end had
  // settled when it was taken. slept: sleep has risen since the last reset.
  real sampled [CASES];
  bit  settled [CASES];
  bit  slept;

  int      wakes = 0;
  int      wake_edges_max = 0;
  realtime wake_min = 1e9 * 1s, wake_max = 0s;

  for (genvar i = 0; i < CASES; i++) begin : g_case
    boaflash_model #(.COMPARATORS(COMPARATORS), .PARAMS(PARAMS[i]), .WAKE(WAKE)) model (
      .iin, .clk, .cal(cal[i]), .sleep, .trim(trim[i]), .out(cmp[i]), .tia_out(tia_out[i]),
      .ready(front_ready[i])
    );

    boaflash_logic #(.COMPARATORS(COMPARATORS), .WAKE(WAKE)) dut (
      .clk, .rst_n, .sleep, .cmp(cmp[i]), .trim(trim[i]), .cal(cal[i]), .cal_done(cal_done[i]),
      .ready(ready[i]), .code(code[i])
    );

    // Planted offsets in LSB, from the model's thresholds at trim code 0
    initial
      #1ns for (int n = 1; n <= COMPARATORS; n++)
        offset[i][n] = model.vos[n] / LSB + 15.5;
  end

  // The clock stops in its present state while clk_run is low, and keeps its 1 us grid
  always #(HALF_PERIOD) if (clk_run) clk = ~clk;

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

  // The decision on each falling edge, read once the model has taken it
  always @(negedge clk) begin
    #1ns;
    for (int i = 0; i < CASES; i++) begin
      sampled[i] = tia_out[i];
      settled[i] = front_ready[i] === 1'b1;
    end
  end

  // Every rising edge: with ready, the code is the ones count of the decision before the edge,
  // which the front end took settled and out of calibration, and the law's code away from the
  // transitions; without ready the code is 0. Until sleep first rises after a reset, ready is
  // cal_done.
  always @(posedge clk) begin
    #1ns;
    for (int i = 0; i < CASES; i++)
      if (ready[i] === 1'b1) begin
        if (code[i] !== CODE_BITS'($countones(cmp[i])))
          fail(i, $sformatf("code %0d with ready, comparators %b", code[i], cmp[i]));
        if (!settled[i])
          fail(i, "ready with a code decided before the front end settled");
        if (cal[i] !== 1'b0 || cal_done[i] !== 1'b1)
          fail(i, $sformatf("ready with cal %b cal_done %b", cal[i], cal_done[i]));
        if (steps_from_transition(sampled[i]) > MARGIN[i]) begin
          judged++;
          if (int'(code[i]) != law_code(sampled[i]))
            fail(i, $sformatf("ladder input %0.3f mV: code %0d, law %0d",
                              sampled[i] * 1e3, code[i], law_code(sampled[i])));
        end
      end else if (ready[i] !== 1'b0) begin
        fail(i, "ready unknown");
      end else if (code[i] !== '0) begin
        fail(i, $sformatf("code %0d without ready", code[i]));
      end
    for (int i = 0; i < CASES; i++)
      if (!slept && rst_n === 1'b1 && ready[i] !== cal_done[i])
        fail(i, $sformatf("ready %b, cal_done %b without sleep", ready[i], cal_done[i]));
  end

  task automatic check_reset(string when);
    for (int i = 0; i < CASES; i++) begin
      if (cal[i] !== 1'b1 || cal_done[i] !== 1'b0 || ready[i] !== 1'b0)
        fail(i, $sformatf("%s: cal %b cal_done %b ready %b", when, cal[i], cal_done[i], ready[i]));
      if (trim[i] !== {COMPARATORS{5'b10000}})
        fail(i, $sformatf("%s: trims not at 10000", when));
      if (code[i] !== '0)
        fail(i, $sformatf("%s: code %0d", when, code[i]));
    end
  endtask

  // Count edges to cal_done, with ready, from reset release or the fall of sleep
  task automatic await_calibration(string when, int expected);
    int edges = 0;
    int done_at [CASES] = '{default: 0};
    bit all_done;

    do begin
      @(posedge clk) #1ns;
      edges++;
      all_done = 1'b1;
      for (int i = 0; i < CASES; i++)
        if (cal_done[i] === 1'b1) begin
          // The input is mid-range, so the first code is far from 0.
          if (done_at[i] == 0 && code[i] === '0)
            fail(i, $sformatf("%s: code 0 on the edge where cal_done rose", when));
          if (done_at[i] == 0)
            done_at[i] = edges;
          if (ready[i] !== 1'b1)
            fail(i, $sformatf("%s: cal_done without ready", when));
        end else begin
          all_done = 1'b0;
        end
    end while (!all_done && edges <= CAL_LIMIT + WAKE_EDGE);

    for (int i = 0; i < CASES; i++) begin
      if (done_at[i] != expected)
        fail(i, $sformatf("%s: done %0d edges after, expected %0d", when, done_at[i], expected));
      else
        $display("%s, %s: done %0d edges after", when, PARAMS[i], done_at[i]);
      trimmed[i] = trim[i];
    end
  endtask

  // Release reset between edges, then count edges to cal_done with code held at 0
  task automatic calibrate(string when);
    #200ns rst_n = 1'b1;
    await_calibration({when, ", from reset release"}, 11);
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

  task automatic check_held(string when);
    for (int i = 0; i < CASES; i++)
      if (trim[i] !== trimmed[i] || cal[i] !== 1'b0 || cal_done[i] !== 1'b1)
        fail(i, $sformatf("%s: trims moved or calibration restarted", when));
  endtask

  // One sample a cycle: iin after the rising edge, decision on the falling edge, code on the next
  task automatic ramp(int first, int last);
    for (int k = first; k < last; k++) begin
      @(posedge clk) #1ns;
      check_held("ramp");
      iin = ramp_volts(k) / TIA_RT;
    end
    @(posedge clk) #1ns;
  endtask

  // Sleep raised with the clock running, or stopped low or high at once; the clock restarts
  // three cycles later, with sleep still high or after it fell. The phases given to these tasks
  // are never zero.
  typedef enum {RUNNING, STOPPED_LOW, STOPPED_HIGH} clock_e;
  /* verilator lint_off ZERODLY */

  task automatic raise_sleep(string when, clock_e clock, realtime after_edge, bit restart = 1'b1);
    logic [5*COMPARATORS-1:0] held [CASES];
    logic                     was_cal [CASES], was_done [CASES];
    if (clock == STOPPED_LOW)
      @(negedge clk) clk_run = 1'b0;
    else
      @(posedge clk) if (clock == STOPPED_HIGH) clk_run = 1'b0;
    #(after_edge);
    held = trim;
    was_cal = cal;
    was_done = cal_done;
    sleep = 1'b1;
    slept = 1'b1;
    // At once: ready and code low, the calibration state as it was
    #1ns for (int i = 0; i < CASES; i++) begin
      if (ready[i] !== 1'b0 || code[i] !== '0)
        fail(i, $sformatf("%s: ready %b code %0d in sleep", when, ready[i], code[i]));
      if (trim[i] !== held[i] || cal[i] !== was_cal[i] || cal_done[i] !== was_done[i])
        fail(i, $sformatf("%s: calibration state moved when sleep rose", when));
    end
    if (clock != RUNNING) begin
      #(3 * PERIOD);
      for (int i = 0; i < CASES; i++)
        if (trim[i] !== held[i] || cal[i] !== was_cal[i] || cal_done[i] !== was_done[i]
            || ready[i] !== 1'b0)
          fail(i, $sformatf("%s: state moved with the clock stopped in sleep", when));
      clk_run = restart;
    end
  endtask

  // sleep falls after_edge after a rising edge; returns when ready has risen in every case
  // (recording the wake), or when it should have. With the clock stopped, sleep falls at once and
  // the clock restarts two cycles later, and the wake is not timed.
  task automatic lower_sleep(string when, realtime after_edge, int expected);
    realtime fell;
    int      edges = 0;
    int      rose_at [CASES] = '{default: 0};
    bit      timed = clk_run;
    if (timed) begin
      @(posedge clk) #(after_edge) sleep = 1'b0;
    end else begin
      sleep = 1'b0;
      #(2 * PERIOD) clk_run = 1'b1;
    end
    fell = $realtime;
    while (edges < expected + 1) begin
      @(posedge clk) #1ns;
      edges++;
      for (int i = 0; i < CASES; i++)
        if (ready[i] === 1'b1 && rose_at[i] == 0 && !timed) begin
          rose_at[i] = edges;
        end else if (ready[i] === 1'b1 && rose_at[i] == 0) begin
          realtime t = $realtime - 1ns - fell;
          rose_at[i] = edges;
          wakes++;
          if (edges > wake_edges_max) wake_edges_max = edges;
          if (t < wake_min) wake_min = t;
          if (t > wake_max) wake_max = t;
          if (t > WAKE_BUDGET * PERIOD)
            fail(i, $sformatf("%s: ready %0.3f cycles after sleep fell", when, t / PERIOD));
        end
    end
    for (int i = 0; i < CASES; i++)
      if (rose_at[i] != expected)
        fail(i, $sformatf("%s: ready on edge %0d after sleep fell, expected %0d", when,
                          rose_at[i], expected));
  endtask

  // Sleep and wake with calibration done and the LED lit mid-range: the trims hold, cal_done
  // stays high, and the first code after the count is the law's
  task automatic sleep_and_wake(string when, clock_e clock, realtime rise, realtime fall,
                                bit restart = 1'b1);
    iin = position_v(COMPARATORS / 2 + 0.5) / TIA_RT;
    raise_sleep(when, clock, rise, restart);
    if (clk_run)
      repeat (2) begin
        @(posedge clk) #1ns;
        check_held(when);
      end
    lower_sleep(when, fall, WAKE_EDGE);
    check_held(when);
  endtask

  // A sleep pulse shorter than two cycles, with the clock running
  task automatic short_sleep(string when, realtime rise, realtime width);
    iin = position_v(COMPARATORS / 2 - 1.5) / TIA_RT;
    @(posedge clk) #(rise) sleep = 1'b1;
    #1ns for (int i = 0; i < CASES; i++)
      if (ready[i] !== 1'b0 || code[i] !== '0)
        fail(i, $sformatf("%s: ready %b code %0d in sleep", when, ready[i], code[i]));
    #(width - 1ns) sleep = 1'b0;
    for (int edge_count = 1; edge_count <= WAKE_EDGE + 1; edge_count++) begin
      @(posedge clk) #1ns;
      check_held(when);
      for (int i = 0; i < CASES; i++)
        if (ready[i] !== (edge_count >= WAKE_EDGE))
          fail(i, $sformatf("%s, edge %0d after sleep fell: ready %b", when, edge_count,
                            ready[i]));
    end
  endtask

  // Sleep in the middle of calibration: the search restarts after the count
  task automatic sleep_in_calibration(string when, int release_edges, clock_e clock);
    #300ns rst_n = 1'b0;
    #1ns check_reset({when, ", reset asserted"});
    repeat (3) @(posedge clk);
    slept = 1'b0;
    #200ns rst_n = 1'b1;
    repeat (release_edges) @(posedge clk);
    raise_sleep(when, clock, 300ns);
    repeat (3) @(posedge clk);
    @(posedge clk) #200ns sleep = 1'b0;
    await_calibration({when, ", from the fall of sleep"}, RECAL_EDGE);
    check_trims(when);
  endtask

  // Reset released in sleep: calibration after the count
  task automatic reset_in_sleep(string when);
    #300ns rst_n = 1'b0;
    sleep = 1'b1;
    slept = 1'b1;
    #1ns check_reset({when, ", reset and sleep"});
    repeat (3) @(posedge clk);
    #200ns rst_n = 1'b1;
    repeat (6) begin
      @(posedge clk) #1ns;
      check_reset({when, ", released in sleep"});
    end
    @(posedge clk) #700ns sleep = 1'b0;
    await_calibration({when, ", from the fall of sleep"}, RECAL_EDGE);
    check_trims(when);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Calibrate with the input mid-range, so the first code after it is far from 0
    iin = 0.5 / TIA_RT;
    sleep = 1'b0;
    slept = 1'b0;
    rst_n = 1'b1;
    #10ns rst_n = 1'b0;
    @(posedge clk) #1ns check_reset("first reset");
    repeat (2) @(posedge clk);
    #1ns calibrate("first calibration");
    check_trims("first calibration");
    ramp(0, SLEEP_SAMPLE);

    // Sleep with the clock stopped low and stopped high, sleep falling just after a rising edge
    // (the synchroniser's worst phase), mid-cycle and just before one; pulses of 1.3 and 0.2
    // cycle; the clock stopped through the whole of sleep
    sleep_and_wake("sleep, clock stopped low", STOPPED_LOW, 200ns, 1ns);
    sleep_and_wake("sleep, clock stopped high", STOPPED_HIGH, 100ns, 510ns);
    sleep_and_wake("sleep, clock running", RUNNING, 700ns, 990ns);
    short_sleep("sleep for 1.3 cycles", 600ns, 1290ns);
    short_sleep("sleep for 0.2 cycle", 100ns, 200ns);
    sleep_and_wake("sleep, clock stopped low throughout", STOPPED_LOW, 300ns, 1ns, 1'b0);
    sleep_and_wake("sleep, clock stopped high throughout", STOPPED_HIGH, 300ns, 1ns, 1'b0);
    check_trims("after sleep");
    ramp(SLEEP_SAMPLE, RESET_SAMPLE);

    // Reset in mid-run, between edges, with code 10 (20 for log5)
    #300ns rst_n = 1'b0;
    slept = 1'b0;
    #1ns check_reset("reset asserted mid-run");
    repeat (3) @(posedge clk);
    #1ns check_reset("reset held mid-run");
    calibrate("calibration after the mid-run reset");
    check_trims("calibration after the mid-run reset");

    // Sleep in the middle of calibration, with the clock running and stopped high, and reset
    // released in sleep
    iin = 0.5 / TIA_RT;
    sleep_in_calibration("sleep mid-search", 6, RUNNING);
    sleep_in_calibration("sleep mid-search, clock stopped high", 8, STOPPED_HIGH);
    reset_in_sleep("reset released in sleep");
    ramp(RESET_SAMPLE, SAMPLES);

    $display("ramp and wakes: %0d codes judged against the law", judged);
    $display("wake: %0d wakes, ready %0.3f to %0.3f cycles after sleep fell", wakes,
             wake_min / PERIOD, wake_max / PERIOD);
    $display("wake_cycles = %0d", wake_edges_max);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
