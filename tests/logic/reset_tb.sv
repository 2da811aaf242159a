// Reset test: no output of the logic may stay unknown after reset, with sleep unknown, high and low
// across it
`timescale 1ns / 1ps

module reset_tb #(
  parameter int COMPARATORS = 15,
  parameter int WAKE = 16
);

  localparam int TRIMS     = 5 * COMPARATORS;
  localparam int CODE_BITS = $clog2(COMPARATORS + 1);
  localparam int OUTPUTS   = TRIMS + CODE_BITS + 3;
  localparam realtime HALF_PERIOD = 500ns;

  logic                   clk;
  logic                   rst_n;
  logic                   sleep;
  logic [COMPARATORS-1:0] cmp;
  logic [TRIMS-1:0]       trim;
  logic                   cal;
  logic                   cal_done;
  logic                   ready;
  logic [CODE_BITS-1:0]   code;

  logic [OUTPUTS-1:0] seen_unknown;
  bit                 running;
  integer             seed = 1;
  int                 code_failures = 0;
  int                 codes_checked = 0;

  boaflash_logic #(.COMPARATORS(COMPARATORS), .WAKE(WAKE)) dut (.*);

  function automatic logic [OUTPUTS-1:0] outputs();
    return {ready, cal, cal_done, code, trim};
  endfunction

  function automatic string name(int i);
    if (i == OUTPUTS - 1) return "ready";
    if (i == OUTPUTS - 2) return "cal";
    if (i == OUTPUTS - 3) return "cal_done";
    if (i >= TRIMS) return $sformatf("code[%0d]", i - TRIMS);
    return $sformatf("trim[%0d]", i);
  endfunction

  task automatic check(string when);
    logic [OUTPUTS-1:0] value = outputs();
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(value[i]) && !seen_unknown[i]) begin
        seen_unknown[i] = 1'b1;
        $display("%s unknown %s at %0t", name(i), when, $realtime);
      end
  endtask

  // With ready high, code is the ones count of the decision that cmp holds since the falling edge,
  // and 0 without it
  task automatic check_code(string when);
    if (ready === 1'b1) begin
      codes_checked++;
      if (code !== CODE_BITS'($countones(cmp)) || cal_done !== 1'b1) begin
        code_failures++;
        $display("code %b cal_done %b with ready, comparators %b, %s at %0t", code, cal_done, cmp,
                 when, $realtime);
      end
    end else if (ready === 1'b0 && code !== '0) begin
      code_failures++;
      $display("code %b without ready, %s at %0t", code, when, $realtime);
    end
  endtask

  // Clock, unknown until started
  initial begin
    clk = 1'bx;
    wait (running);
    clk = 1'b0;
    forever #(HALF_PERIOD) clk = ~clk;
  end

  always @(negedge clk)
    if (rst_n === 1'b1)
      cmp <= COMPARATORS'($random(seed));

  initial begin
    $timeformat(-9, 0, " ns", 0);
    seen_unknown = '0;
    rst_n = 1'bx;
    sleep = 1'bx;
    cmp   = 'x;
    #100ns;

    // Reset with clock, sleep and inputs unknown
    rst_n = 1'b0;
    #10ns check("in reset, clock stopped");

    // Reset with the clock running, sleep unknown and then high
    running = 1'b1;
    repeat (2) @(posedge clk) #10ns check("in reset, clock running");
    sleep = 1'b1;
    repeat (2) @(posedge clk) #10ns check("in reset and sleep");

    // Release in sleep, sleep falls, the count, calibration, then random comparator decisions
    #123ns rst_n = 1'b1;
    repeat (4) @(posedge clk) #10ns check("released in sleep");
    #77ns sleep = 1'b0;
    repeat (WAKE + 52) begin
      @(posedge clk) #10ns check("after sleep fell");
      check_code("after sleep fell");
      @(negedge clk) #10ns check("after sleep fell");
    end

    // Second reset in mid-cycle with the inputs and sleep unknown again; sleep falls in reset
    #200ns;
    rst_n = 1'b0;
    sleep = 1'bx;
    cmp   = 'x;
    #10ns check("in second reset");
    repeat (3) @(posedge clk) #10ns check("in second reset");
    sleep = 1'b0;
    repeat (WAKE + 3) @(posedge clk) #10ns check("in second reset, sleep low");
    #321ns rst_n = 1'b1;
    @(negedge clk) cmp = COMPARATORS'($random(seed));
    repeat (20) begin
      @(posedge clk) #10ns check("after second release");
      check_code("after second release");
    end

    // Sleep unknown and then high mid-run, with the inputs unknown
    sleep = 1'bx;
    cmp   = 'x;
    @(posedge clk) #10ns;
    sleep = 1'b1;
    #10ns check("in sleep mid-run");
    repeat (3) @(posedge clk) #10ns check("in sleep mid-run");
    sleep = 1'b0;
    @(negedge clk) cmp = COMPARATORS'($random(seed));
    repeat (WAKE + 10) begin
      @(posedge clk) #10ns check("after sleep mid-run");
      check_code("after sleep mid-run");
    end

    $display("reset_unknowns = %0d", $countones(seen_unknown));
    // ready must have risen after each release and each wake, or the code was never checked: 40,
    // 10 and 8 edges with ready by the schedule
    if (codes_checked < 58) begin
      code_failures++;
      $display("code checked on %0d edges only", codes_checked);
    end
    $display("reset_code_failures = %0d", code_failures);
    $finish(0);
  end

endmodule
