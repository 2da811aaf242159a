// Controller and encoder against behavioural comparators with planted offsets
`timescale 1ns / 1ps

module check_tb #(
  parameter int COMPARATORS = 15
);

  localparam int      CODE_BITS   = $clog2(COMPARATORS + 1);
  localparam realtime HALF_PERIOD = 500ns;
  localparam int      SYNC_EDGES  = 2;
  localparam int      CAL_EDGE    = SYNC_EDGES + 8;
  localparam int      DONE_EDGE   = CAL_EDGE + 1;

  bit                       clk;
  logic                     rst_n;
  logic [COMPARATORS-1:0]   cmp;
  logic [5*COMPARATORS-1:0] trim;
  logic                     cal;
  logic                     cal_done;
  logic [CODE_BITS-1:0]     code;

  int failures = 0;

  // Comparator offsets in trim LSB, threshold referred
  real offset [COMPARATORS];

  // Normal-mode inputs above the reference, in LSB
  real level [COMPARATORS];

  // Signs, range ends, rounding boundaries and outside the range; a count takes the first ones
  localparam real OFFSETS [31] = '{5.0, -5.0, 15.3, -15.3, 15.5, -15.4, 20.0, -20.0,
                                   0.0, 0.49, -0.51, 1.25, -7.75, 10.6, -12.2,
                                   3.3, -3.3, 14.6, -14.6, 0.5, -0.5, 8.0, -8.0,
                                   2.75, -2.25, 12.9, -13.6, 17.0, -25.0, 6.1, -9.4};

  boaflash_logic #(.COMPARATORS(COMPARATORS)) dut (.*);

  always #(HALF_PERIOD) clk = ~clk;

  // Comparators decide on the falling edge and hold until the next one
  always @(negedge clk)
    for (int n = 0; n < COMPARATORS; n++) begin
      real threshold;
      threshold = offset[n] + real'(trim[5*n +: 5]) - 15.5 - (cal ? 0.5 : 0.0);
      cmp[n] <= (cal ? 0.0 : level[n]) > threshold;
    end

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0t: %s", $realtime, what);
  endtask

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
    if (cal !== 1'b1 || cal_done !== 1'b0)
      fail($sformatf("%s: cal %b cal_done %b", when, cal, cal_done));
    if (trim !== {COMPARATORS{5'b10000}})
      fail($sformatf("%s: trims not at mid-scale", when));
    if (code !== '0)
      fail($sformatf("%s: code %0d", when, code));
  endtask

  // Release reset between edges and follow the schedule edge by edge
  task automatic calibrate();
    logic [5*COMPARATORS-1:0] previous;
    #137ns rst_n = 1'b1;
    for (int edge_count = 1; edge_count <= DONE_EDGE + 4; edge_count++) begin
      previous = trim;
      @(posedge clk) #1ns;
      if (cal !== (edge_count < CAL_EDGE) || cal_done !== (edge_count >= DONE_EDGE))
        fail($sformatf("edge %0d after release: cal %b cal_done %b", edge_count, cal, cal_done));
      if (edge_count < DONE_EDGE && code !== '0)
        fail($sformatf("edge %0d after release: code %0d before cal_done",
                       edge_count, code));
      if (edge_count >= DONE_EDGE && code !== CODE_BITS'($countones(cmp)))
        fail($sformatf("edge %0d after release: code %0d with cal_done, comparators %b",
                       edge_count, code, cmp));
      if (edge_count <= SYNC_EDGES + 3 && trim !== previous)
        fail($sformatf("edge %0d after release: trims moved before the first decision", edge_count));
      if (edge_count > CAL_EDGE && trim !== previous)
        fail($sformatf("edge %0d after release: trims moved after calibration", edge_count));
    end
  endtask

  task automatic check_trims();
    for (int n = 0; n < COMPARATORS; n++) begin
      int  found = int'(trim[5*n +: 5]);
      real residual = offset[n] + real'(found) - 15.5;
      if (found != expected_code(offset[n]))
        fail($sformatf("comparator %0d, offset %0.2f LSB: code %0d, expected %0d",
                       n + 1, offset[n], found, expected_code(offset[n])));
      if (offset[n] > -16.0 && offset[n] < 16.0 && (residual < -0.5 || residual >= 0.5))
        fail($sformatf("comparator %0d, offset %0.2f LSB: residual %0.2f LSB",
                       n + 1, offset[n], residual));
    end
  endtask

  // Normal mode: the input sits between transitions k and k+1
  task automatic check_codes();
    logic [5*COMPARATORS-1:0] held = trim;
    for (int k = 0; k <= COMPARATORS; k++) begin
      for (int n = 0; n < COMPARATORS; n++) begin
        real threshold = offset[n] + real'(trim[5*n +: 5]) - 15.5;
        level[n] = n < k ? threshold + 3.0 : threshold - 3.0;
      end
      @(negedge clk);
      @(posedge clk) #1ns;
      if (cmp !== thermometer(k))
        fail($sformatf("input for code %0d: comparators read %b", k, cmp));
      if (code !== CODE_BITS'(k))
        fail($sformatf("input for code %0d: code %0d", k, code));
    end
    if (trim !== held)
      fail("trims moved in normal mode");
  endtask

  // Bubbles: one comparator off the thermometer
  task automatic check_bubbles();
    for (int k = 2; k <= COMPARATORS - 2; k += 3)
      for (int flip = 0; flip < COMPARATORS; flip += 4) begin
        logic [COMPARATORS-1:0] pattern = thermometer(k) ^ (COMPARATORS'(1) << flip);
        for (int n = 0; n < COMPARATORS; n++) begin
          real threshold = offset[n] + real'(trim[5*n +: 5]) - 15.5;
          level[n] = pattern[n] ? threshold + 3.0 : threshold - 3.0;
        end
        @(negedge clk);
        @(posedge clk) #1ns;
        if (code !== CODE_BITS'($countones(pattern)) || int'(code) > k + 1 || int'(code) < k - 1)
          fail($sformatf("pattern %b: code %0d", pattern, code));
      end
  endtask

  task automatic run(string name);
    rst_n = 1'b0;
    #1ns check_reset_state({name, ", reset asserted"});
    repeat (3) @(posedge clk);
    #1ns check_reset_state({name, ", reset held"});
    @(negedge clk);
    calibrate();
    check_trims();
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

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
