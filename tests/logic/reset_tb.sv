// Reset test: no output of the logic may stay unknown after reset
`timescale 1ns / 1ps

module reset_tb #(
  parameter int COMPARATORS = 15
);

  localparam int TRIMS     = 5 * COMPARATORS;
  localparam int CODE_BITS = $clog2(COMPARATORS + 1);
  localparam int OUTPUTS   = TRIMS + CODE_BITS + 2;
  localparam realtime HALF_PERIOD = 500ns;

  logic                   clk;
  logic                   rst_n;
  logic [COMPARATORS-1:0] cmp;
  logic [TRIMS-1:0]       trim;
  logic                   cal;
  logic                   cal_done;
  logic [CODE_BITS-1:0]   code;

  logic [OUTPUTS-1:0] seen_unknown;
  bit                 running;
  integer             seed = 1;
  int                 code_failures = 0;
  int                 codes_checked = 0;

  boaflash_logic #(.COMPARATORS(COMPARATORS)) dut (.*);

  function automatic logic [OUTPUTS-1:0] outputs();
    return {cal, cal_done, code, trim};
  endfunction

  function automatic string name(int i);
    if (i == OUTPUTS - 1) return "cal";
    if (i == OUTPUTS - 2) return "cal_done";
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

  // With cal_done high, code is the ones count of the decision that cmp holds since the falling edge
  task automatic check_code(string when);
    if (cal_done === 1'b1) begin
      codes_checked++;
      if (code !== CODE_BITS'($countones(cmp))) begin
        code_failures++;
        $display("code %b with cal_done, comparators %b, %s at %0t", code, cmp, when, $realtime);
      end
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
    cmp   = 'x;
    #100ns;

    // Reset with clock and inputs unknown
    rst_n = 1'b0;
    #10ns check("in reset, clock stopped");

    // Reset with the clock running
    running = 1'b1;
    repeat (4) @(posedge clk) #10ns check("in reset, clock running");

    // Release between edges, then random comparator decisions
    #123ns rst_n = 1'b1;
    repeat (40) begin
      @(posedge clk) #10ns check("after release");
      check_code("after release");
      @(negedge clk) #10ns check("after release");
    end

    // Second reset in mid-cycle with the inputs unknown again
    #200ns;
    rst_n = 1'b0;
    cmp   = 'x;
    #10ns check("in second reset");
    repeat (3) @(posedge clk) #10ns check("in second reset");
    #321ns rst_n = 1'b1;
    @(negedge clk) cmp = COMPARATORS'($random(seed));
    repeat (20) begin
      @(posedge clk) #10ns check("after second release");
      check_code("after second release");
    end

    $display("reset_unknowns = %0d", $countones(seen_unknown));
    // cal_done must have risen after each release, or the code was never checked
    if (codes_checked < 40) begin
      code_failures++;
      $display("code checked on %0d edges only", codes_checked);
    end
    $display("reset_code_failures = %0d", code_failures);
    $finish(0);
  end

endmodule
