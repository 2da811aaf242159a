// Start-up offset calibration: one 5-bit successive-approximation search a comparator
// (15 or 31) runs in parallel while cal holds every comparator's inputs on the reference. Reset
// leaves each trim at mid-scale (10000). After two settling cycles one bit a cycle is decided
// from bit 4 down, kept when the comparator still reads 1 (threshold below the reference). cal
// falls on the eighth edge after reset release and cal_done rises one edge later, together with
// the encoder's first code from a normal-mode sample. The search advances only while awake; the
// trims hold until the next reset, which the logic also gives a search that sleep cut short.
module boaflash_ctrl #(
  parameter int COMPARATORS = 15
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     awake,
  input  logic [COMPARATORS-1:0]   cmp,
  output logic [5*COMPARATORS-1:0] trim,
  output logic                     cal,
  output logic                     cal_done
);

  if (COMPARATORS != 15 && COMPARATORS != 31) begin : g_count
    $fatal(1, "boaflash_ctrl takes 15 or 31 comparators");
  end

  localparam logic [3:0] FIRST_DECISION = 4'd3;
  localparam logic [3:0] LAST_DECISION  = 4'd7;

  logic [3:0] cycle;
  logic [4:0] probe;

  // Cycle count, stops at the end
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      cycle <= '0;
    else if (awake && cal)
      cycle <= cycle + 4'd1;

  // Bit under test
  always_comb
    if (awake && cycle >= FIRST_DECISION && cycle <= LAST_DECISION)
      probe = 5'b10000 >> (cycle - FIRST_DECISION);
    else
      probe = '0;

  // Decide the bit under test, set the next one
  for (genvar n = 0; n < COMPARATORS; n++) begin : g_search
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)
        trim[5*n +: 5] <= 5'b10000;
      else if (probe != '0)
        trim[5*n +: 5] <= (trim[5*n +: 5] & ~probe) | (probe & {5{cmp[n]}}) | (probe >> 1);
  end

  // End of calibration
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      cal <= 1'b1;
    else if (awake && cycle == LAST_DECISION)
      cal <= 1'b0;

  // cal_done waits for the first decision taken with cal low, which the encoder loads on the same edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      cal_done <= 1'b0;
    else if (awake)
      cal_done <= !cal;

endmodule
