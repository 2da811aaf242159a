// Controller and encoder against behavioural comparators with planted offsets, through reset,
// calibration, normal mode and sleep
`timescale 1ns / 1ps

module check_tb #(
  parameter int COMPARATORS = 15,
  parameter int WAKE = 16
);

  localparam int      CODE_BITS   = $clog2(COMPARATORS + 1);
  localparam realtime HALF_PERIOD = 500ns;
  localparam realtime PERIOD      = 2 * HALF_PERIOD;
  localparam int      SYNC_EDGES  = 2;
  // Rising edges after an event (1 = the first) after which the controller runs: reset release,
  // or a restart after sleep falls. cal falls RUN + 8 edges after it and cal_done one edge later.
  localparam int      RESET_RUN   = SYNC_EDGES;
  localparam int      WAKE_EDGE   = SYNC_EDGES + WAKE + 1;
  localparam int      RESTART_RUN = WAKE_EDGE + 1;

  bit                       clk;
  bit                       clk_run = 1'b1;
  logic                     rst_n;
  logic                     sleep;
  logic [COMPARATORS-1:0]   cmp;
  logic [5*COMPARATORS-1:0] trim;
  logic                     cal;
  logic                     cal_done;
  logic                     ready;
  logic [CODE_BITS-1:0]     code;

  int      failures = 0;
  int      wakes = 0;
  realtime wake_min = 1e9 * 1s, wake_max = 0s;

  // Comparator offsets in trim LSB, threshold referred
  real offset [COMPARATORS];

  // Normal-mode inputs above the reference, in LSB
  real level [COMPARATORS];

  // Signs, range ends, rounding boundaries and outside the range; a count takes the first ones
  localparam real OFFSETS [31] = '{5.0, -5.0, 15.3, -15.3, 15.5, -15.4, 20.0, -20.0,
                                   0.0, 0.49, -0.51, 1.25, -7.75, 10.6, -12.2,
                                   3.3, -3.3, 14.6, -14.6, 0.5, -0.5, 8.0, -8.0,
                                   2.75, -2.25, 12.9, -13.6, 17.0, -25.0, 6.1, -9.4};

  boaflash_logic #(.COMPARATORS(COMPARATORS), .WAKE(WAKE)) dut (.*);

  // The clock stops in its present state while clk_run is low, and keeps its 1 us grid
  always #(HALF_PERIOD) if (clk_run) clk = ~clk;

  // The front end settles WAKE + 2 rising edges after sleep falls, as the logic counts. Until
  // then the comparators decide the wrong way, so that any decision the logic takes early shows.
  int settle_edges = SYNC_EDGES + WAKE;
  bit settled_at_fall = 1'b1;

  always @(posedge clk or posedge sleep)
    if (sleep)
      settle_edges <= 0;
    else if (settle_edges < SYNC_EDGES + WAKE)
      settle_edges <= settle_edges + 1;

  function automatic bit settled();
    return sleep === 1'b0 && settle_edges == SYNC_EDGES + WAKE;
  endfunction

  // Comparators decide on the falling edge and hold until the next one
  always @(negedge clk) begin
    settled_at_fall <= settled();
    for (int n = 0; n < COMPARATORS; n++) begin
      real threshold;
      threshold = offset[n] + real'(trim[5*n +: 5]) - 15.5 - (cal ? 0.5 : 0.0);
      cmp[n] <= ((cal ? 0.0 : level[n]) > threshold) ^ !settled();
    end
  end

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0t: %s", $realtime, what);
  endtask

  // Every rising edge: a code only with ready, from the decision before the edge, taken on a
  // settled front end after calibration
  always @(posedge clk) begin
    #1ns;
    if (ready === 1'b1) begin
      if (code !== CODE_BITS'($countones(cmp)))
        fail($sformatf("code %0d with ready, comparators %b", code, cmp));
      if (!settled_at_fall)
        fail("ready with a code decided before the front end settled");
      if (cal !== 1'b0 || cal_done !== 1'b1)
        fail($sformatf("ready with cal %b cal_done %b", cal, cal_done));
    end else if (ready !== 1'b0) begin
      fail("ready unknown");
    end else if (code !== '0) begin
      fail($sformatf("code %0d without ready", code));
    end
  end

  // The k lowest comparators high
  function automatic logic [COMPARATORS-1:0] thermometer(int k);
    return {COMPARATORS{1'b1}} >> (COMPARATORS - k);
  endfunction

  // Code the search must find, from the rounding rule
  function automatic int expected_code(real os);
    int c = int'($ceil(15.0 - os));
    return c < 0 ? 0 : c > 31 ? 31 : c;
  endfunction

  task automatic check_reset_state(string when);
    if (cal !== 1'b1 || cal_done !== 1'b0 || ready !== 1'b0)
      fail($sformatf("%s: cal %b cal_done %b ready %b", when, cal, cal_done, ready));
    if (trim !== {COMPARATORS{5'b10000}})
      fail($sformatf("%s: trims not at mid-scale", when));
    if (code !== '0)
      fail($sformatf("%s: code %0d", when, code));
  endtask

  // Follow a calibration edge by edge from an event: the controller runs after edge run, and the
  // trims sit at mid-scale from edge first_mid until the first decision
  task automatic follow_calibration(string when, int run, int first_mid);
    logic [5*COMPARATORS-1:0] previous;
    for (int edge_count = 1; edge_count <= run + 13; edge_count++) begin
      previous = trim;
      @(posedge clk) #1ns;
      if (cal !== (edge_count < run + 8) || cal_done !== (edge_count >= run + 9)
          || ready !== cal_done)
        fail($sformatf("%s, edge %0d: cal %b cal_done %b ready %b", when, edge_count, cal,
                       cal_done, ready));
      if (edge_count >= first_mid && edge_count <= run + 3 && trim !== {COMPARATORS{5'b10000}})
        fail($sformatf("%s, edge %0d: trims off mid-scale before the first decision", when,
                       edge_count));
      if (edge_count > run + 8 && trim !== previous)
        fail($sformatf("%s, edge %0d: trims moved after calibration", when, edge_count));
    end
  endtask

  // Release reset between edges
  task automatic calibrate();
    #137ns rst_n = 1'b1;
    follow_calibration("reset release", RESET_RUN, 1);
  endtask

  task automatic check_trims(string when);
    for (int n = 0; n < COMPARATORS; n++) begin
      int  found = int'(trim[5*n +: 5]);
      real residual = offset[n] + real'(found) - 15.5;
      if (found != expected_code(offset[n]))
        fail($sformatf("%s: comparator %0d, offset %0.2f LSB: code %0d, expected %0d",
                       when, n + 1, offset[n], found, expected_code(offset[n])));
      if (offset[n] > -16.0 && offset[n] < 16.0 && (residual < -0.5 || residual >= 0.5))
        fail($sformatf("%s: comparator %0d, offset %0.2f LSB: residual %0.2f LSB",
                       when, n + 1, offset[n], residual));
    end
  endtask

  // Normal-mode inputs between transitions k and k+1, or on a pattern
  task automatic set_levels(logic [COMPARATORS-1:0] pattern);
    for (int n = 0; n < COMPARATORS; n++) begin
      real threshold = offset[n] + real'(trim[5*n +: 5]) - 15.5;
      level[n] = pattern[n] ? threshold + 3.0 : threshold - 3.0;
    end
  endtask

  task automatic check_codes();
    logic [5*COMPARATORS-1:0] held = trim;
    for (int k = 0; k <= COMPARATORS; k++) begin
      set_levels(thermometer(k));
      @(negedge clk);
      @(posedge clk) #1ns;
      if (cmp !== thermometer(k))
        fail($sformatf("input for code %0d: comparators read %b", k, cmp));
      if (code !== CODE_BITS'(k) || ready !== 1'b1)
        fail($sformatf("input for code %0d: code %0d ready %b", k, code, ready));
    end
    if (trim !== held)
      fail("trims moved in normal mode");
  endtask

  // Bubbles: one comparator off the thermometer
  task automatic check_bubbles();
    for (int k = 2; k <= COMPARATORS - 2; k += 3)
      for (int flip = 0; flip < COMPARATORS; flip += 4) begin
        logic [COMPARATORS-1:0] pattern = thermometer(k) ^ (COMPARATORS'(1) << flip);
        set_levels(pattern);
        @(negedge clk);
        @(posedge clk) #1ns;
        if (code !== CODE_BITS'($countones(pattern)) || int'(code) > k + 1 || int'(code) < k - 1)
          fail($sformatf("pattern %b: code %0d", pattern, code));
      end
  endtask

  // Sleep raised with the clock running, or stopped low or high at once. The phases and widths
  // given to the tasks below are never zero.
  /* verilator lint_off ZERODLY */
  typedef enum {RUNNING, STOPPED_LOW, STOPPED_HIGH} clock_e;

  // The calibration state just before sleep rises
  logic [5*COMPARATORS-1:0] held;
  logic                     was_cal, was_done;

  task automatic raise_sleep(clock_e clock, realtime after_rise);
    if (clock == STOPPED_LOW)
      @(negedge clk) clk_run = 1'b0;
    else
      @(posedge clk) if (clock == STOPPED_HIGH) clk_run = 1'b0;
    #(after_rise);
    held = trim;
    was_cal = cal;
    was_done = cal_done;
    sleep = 1'b1;
  endtask

  // Outputs at once when sleep rises: ready and code low, calibration state as it was
  task automatic check_asleep(string when);
    #1ns;
    if (ready !== 1'b0 || code !== '0)
      fail($sformatf("%s: ready %b code %0d in sleep", when, ready, code));
    if (cal !== was_cal || cal_done !== was_done || trim !== held)
      fail($sformatf("%s: calibration state moved when sleep rose", when));
  endtask

  // Sleep and wake with calibration done: trims, cal and cal_done hold through it, ready rises on
  // edge WAKE_EDGE after the fall
  task automatic sleep_after_calibration(string when, clock_e clock, realtime after_rise,
                                         int asleep_cycles, realtime phase);
    raise_sleep(clock, after_rise);
    check_asleep(when);
    if (clock != RUNNING) begin
      #(3 * PERIOD);
      check_asleep({when, ", clock stopped"});
      clk_run = 1'b1;
    end
    repeat (asleep_cycles) begin
      @(posedge clk) #1ns;
      if (trim !== held || cal !== 1'b0 || cal_done !== 1'b1 || ready !== 1'b0)
        fail($sformatf("%s: state moved in sleep", when));
    end
    @(posedge clk) #(phase) sleep = 1'b0;
    watch_wake(when);
  endtask

  // From sleep's fall: ready on edge WAKE_EDGE and after, the calibration state held
  task automatic watch_wake(string when);
    realtime fell = $realtime;
    bit      woke = 1'b0;
    for (int edge_count = 1; edge_count <= WAKE_EDGE + 2; edge_count++) begin
      @(posedge clk) #1ns;
      if (ready !== (edge_count >= WAKE_EDGE))
        fail($sformatf("%s, edge %0d after sleep fell: ready %b", when, edge_count, ready));
      if (ready === 1'b1 && !woke) begin
        note_wake($realtime - 1ns - fell);
        woke = 1'b1;
      end
      if (trim !== held || cal !== 1'b0 || cal_done !== 1'b1)
        fail($sformatf("%s, edge %0d after sleep fell: calibration state moved", when,
                       edge_count));
    end
  endtask

  task automatic note_wake(realtime t);
    wakes++;
    if (t < wake_min) wake_min = t;
    if (t > wake_max) wake_max = t;
  endtask

  // A sleep pulse shorter than two cycles, with the clock running, still gives the whole count
  task automatic short_sleep(string when, realtime phase, realtime width);
    @(posedge clk) #(phase);
    held = trim;
    was_cal = cal;
    was_done = cal_done;
    sleep = 1'b1;
    check_asleep(when);
    #(width - 1ns) sleep = 1'b0;
    watch_wake(when);
  endtask

  // A reset, then sleep after release_edges, and the trims checked after the restart
  task automatic cut_calibration(string when, int release_edges, clock_e clock, bit fall_stopped);
    rst_n = 1'b0;
    #2us @(negedge clk);
    sleep_in_calibration(when, release_edges, clock, fall_stopped);
    check_trims(when);
  endtask

  // Sleep in the middle of calibration: the search stops at once, is put back to its reset
  // state from the second edge in sleep, and runs again from the start after the count
  task automatic sleep_in_calibration(string when, int release_edges, clock_e clock,
                                      bit fall_stopped);
    #137ns rst_n = 1'b1;
    repeat (release_edges) @(posedge clk);
    raise_sleep(clock, 200ns);
    check_asleep(when);
    if (clock != RUNNING)
      #(3 * PERIOD) check_asleep({when, ", clock stopped"});
    if (fall_stopped) begin
      // Sleep falls with the clock stopped; the count runs from the clock's restart
      #300ns sleep = 1'b0;
      #(2 * PERIOD) clk_run = 1'b1;
      follow_calibration({when, ", after the clock restarted"}, RESTART_RUN, 2);
    end else begin
      if (clock != RUNNING)
        clk_run = 1'b1;
      for (int edge_count = 1; edge_count <= 4; edge_count++) begin
        @(posedge clk) #1ns;
        if (edge_count == 1 && (trim !== held || cal !== was_cal || cal_done !== was_done))
          fail($sformatf("%s: the search moved on the first edge in sleep", when));
        if (edge_count >= 2 && (trim !== {COMPARATORS{5'b10000}} || cal !== 1'b1
                                || cal_done !== 1'b0))
          fail($sformatf("%s, edge %0d in sleep: search not back at its reset state", when,
                         edge_count));
      end
      @(posedge clk) #300ns sleep = 1'b0;
      follow_calibration({when, ", after sleep fell"}, RESTART_RUN, 1);
    end
  endtask

  // Reset released in sleep: calibration after the count
  task automatic reset_in_sleep(string when);
    sleep = 1'b1;
    #1ns check_reset_state({when, ", reset and sleep"});
    repeat (2) @(posedge clk);
    #137ns rst_n = 1'b1;
    repeat (5) begin
      @(posedge clk) #1ns;
      check_reset_state({when, ", reset released in sleep"});
    end
    @(posedge clk) #420ns sleep = 1'b0;
    follow_calibration({when, ", after sleep fell"}, RESTART_RUN, 1);
  endtask

  task automatic run(string name);
    rst_n = 1'b0;
    #1ns check_reset_state({name, ", reset asserted"});
    repeat (3) @(posedge clk);
    #1ns check_reset_state({name, ", reset held"});
    @(negedge clk);
    calibrate();
    check_trims({name, ", first calibration"});
    check_codes();

    // Sleep with calibration done: the clock running, stopped low and stopped high; sleep falling
    // early, mid-way and late in the cycle
    sleep_after_calibration({name, ", sleep, clock running"}, RUNNING, 300ns, 4, 1ns);
    sleep_after_calibration({name, ", sleep, clock stopped low"}, STOPPED_LOW, 100ns, 2, 510ns);
    sleep_after_calibration({name, ", sleep, clock stopped high"}, STOPPED_HIGH, 50ns, 1, 990ns);
    short_sleep({name, ", sleep for 1.3 cycles"}, 700ns, 1290ns);
    short_sleep({name, ", sleep for 0.2 cycle"}, 100ns, 200ns);
    check_trims({name, ", after sleep"});
    check_codes();

    // Sleep in the middle of calibration, and between the last decision and cal_done
    cut_calibration({name, ", sleep mid-search"}, 5, RUNNING, 1'b0);
    cut_calibration({name, ", sleep mid-search, clock stopped high"}, 7, STOPPED_HIGH, 1'b0);
    cut_calibration({name, ", sleep mid-search, falling with the clock stopped low"}, 4,
                    STOPPED_LOW, 1'b1);
    cut_calibration({name, ", sleep before cal_done"}, 9, RUNNING, 1'b0);

    // Reset released in sleep
    rst_n = 1'b0;
    #2us @(negedge clk);
    reset_in_sleep({name, ", reset released in sleep"});
    check_trims({name, ", reset released in sleep"});
    check_codes();
    check_bubbles();
    @(negedge clk) #200ns;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    for (int n = 0; n < COMPARATORS; n++)
      level[n] = 0.0;

    // Hold the first reset through a clock edge before checking it, because every
    // flop starts at 0 in a two-state simulator and no reset edge is seen then.
    sleep = 1'b0;
    rst_n = 1'b1;
    #10ns rst_n = 1'b0;
    @(posedge clk);

    for (int n = 0; n < COMPARATORS; n++)
      offset[n] = OFFSETS[n];
    run("first offset set");

    // Offsets mirrored, reset asserted in mid-operation
    for (int n = 0; n < COMPARATORS; n++)
      offset[n] = -offset[n] + 0.3;
    run("second offset set");

    $display("wake: %0d wakes, ready %0.3f to %0.3f cycles after sleep fell (edge %0d after it)",
             wakes, wake_min / PERIOD, wake_max / PERIOD, WAKE_EDGE);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
