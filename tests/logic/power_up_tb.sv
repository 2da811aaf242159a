// Power-up test: edges from reset release to cal_done from every power-up state of the wake count
// and the sleep synchroniser, with the clock starting at release and with it running through reset
`timescale 1ns / 1ps

module power_up_tb #(
  parameter int COMPARATORS = 15,
  parameter int WAKE = 16
);

  localparam int      TRIMS       = 5 * COMPARATORS;
  localparam int      CODE_BITS   = $clog2(COMPARATORS + 1);
  localparam int      COUNT_BITS  = $clog2(WAKE + 1);
  localparam int      STATES      = 2 ** (COUNT_BITS + 2);
  localparam realtime HALF_PERIOD = 500ns;
  localparam realtime RESET_AT    = 50ns;
  // The design's 20 us reset wait and a little, off the clock's grid
  localparam realtime RELEASE_AT  = RESET_AT + 20.3us;
  // Edges after release that each power-up is watched for; one that has not finished reads this
  localparam int      EDGES_WATCHED = 64;
  // The edge that cal_done and ready rise on after a release
  localparam int      DONE_EDGE = 11;

  // Two clocks: stopped low until release, and running from power-up
  localparam int AT_RELEASE = 0;
  localparam int IN_RESET   = 1;

  logic                   clk [2];
  logic                   rst_n;
  logic                   sleep;
  logic [COMPARATORS-1:0] cmp;
  bit                     released;
  int                     edges [2];
  integer                 seed = 1;

  // Edges of each clock from release; blocking, so that an output updated on the edge sees it
  always @(posedge clk[AT_RELEASE]) if (released) edges[AT_RELEASE]++;
  always @(posedge clk[IN_RESET])   if (released) edges[IN_RESET]++;

  wire watched = edges[AT_RELEASE] >= EDGES_WATCHED;

  always @(negedge clk[AT_RELEASE]) cmp <= COMPARATORS'($random(seed));

  // One logic a power-up state and a clock, each with its state forced at time 0 and let go before
  // reset asserts; cal_done_edge and ready_edge stay 0 until the output rises after release
  int cal_done_edge [2][STATES];
  int ready_edge    [2][STATES];

  for (genvar c = 0; c < 2; c++) begin : g_clock
    for (genvar s = 0; s < STATES; s++) begin : g_state
      logic [TRIMS-1:0]     trim;
      logic                 cal;
      logic                 cal_done;
      logic                 ready;
      logic [CODE_BITS-1:0] code;

      boaflash_logic #(.COMPARATORS(COMPARATORS), .WAKE(WAKE)) dut (
        .clk (clk[c]),
        .rst_n,
        .sleep,
        .cmp,
        .trim,
        .cal,
        .cal_done,
        .ready,
        .code
      );

      initial begin
        force dut.wake_count = COUNT_BITS'(s >> 2);
        force dut.sleep_sync = 2'(s);
        #10ns;
        release dut.wake_count;
        release dut.sleep_sync;
      end

      always @(posedge cal_done) if (released && cal_done_edge[c][s] == 0) cal_done_edge[c][s] = edges[c];
      always @(posedge ready)    if (released && ready_edge[c][s] == 0)    ready_edge[c][s] = edges[c];
    end
  end

  initial begin
    clk[AT_RELEASE] = 1'b0;
    wait (released);
    #(HALF_PERIOD);
    forever #(HALF_PERIOD) clk[AT_RELEASE] = ~clk[AT_RELEASE];
  end

  initial begin
    clk[IN_RESET] = 1'b0;
    forever #(HALF_PERIOD) clk[IN_RESET] = ~clk[IN_RESET];
  end

  function automatic string clock_name(int c);
    return c == AT_RELEASE ? "clock starting at reset release" : "clock running through the reset wait";
  endfunction

  initial begin
    int worst [2];
    int late [2];
    int apart [2];
    int off;
    int edge_seen;

    rst_n = 1'bx;
    sleep = 1'b0;
    cmp   = '0;
    #(RESET_AT) rst_n = 1'b0;
    #(RELEASE_AT - RESET_AT);
    rst_n    = 1'b1;
    released = 1'b1;
    wait (watched);
    #10ns;

    // Worst edge of each clock; power-ups with cal_done off its edge or ready apart from it
    off = 0;
    for (int c = 0; c < 2; c++) begin
      worst[c] = 0;
      late[c]  = 0;
      apart[c] = 0;
      for (int s = 0; s < STATES; s++) begin
        edge_seen = cal_done_edge[c][s] == 0 ? EDGES_WATCHED : cal_done_edge[c][s];
        if (edge_seen > worst[c]) worst[c] = edge_seen;
        if (edge_seen != DONE_EDGE) begin
          late[c]++;
          if (late[c] <= 4 && cal_done_edge[c][s] == 0)
            $display("%s: wake count %0d, sleep synchroniser %b: no cal_done by edge %0d",
                     clock_name(c), s >> 2, 2'(s), EDGES_WATCHED);
          else if (late[c] <= 4)
            $display("%s: wake count %0d, sleep synchroniser %b: cal_done on edge %0d",
                     clock_name(c), s >> 2, 2'(s), edge_seen);
        end
        if (ready_edge[c][s] != cal_done_edge[c][s]) apart[c]++;
        if (edge_seen != DONE_EDGE || ready_edge[c][s] != cal_done_edge[c][s]) off++;
      end
      $display("%s: cal_done on edge %0d at worst, %0d of %0d power-ups off edge %0d, ready apart from cal_done in %0d",
               clock_name(c), worst[c], late[c], STATES, DONE_EDGE, apart[c]);
    end
    $display("power_up_cal_edges = %0d", worst[AT_RELEASE]);
    $display("power_up_cal_edges_clocked = %0d", worst[IN_RESET]);
    $display("power_up_off_edge = %0d", off);
    $finish(0);
  end

endmodule
