// Thermometer to binary by counting ones, so a bubble costs at most one code; ready flags the code
module boaflash_enc #(
  parameter int COMPARATORS = 15
) (
  input  logic                             clk,
  input  logic                             rst_n,
  input  logic                             awake,
  input  logic                             cal,
  input  logic [COMPARATORS-1:0]           cmp,
  output logic [$clog2(COMPARATORS+1)-1:0] code,
  output logic                             ready
);

  localparam int CODE_BITS = $clog2(COMPARATORS + 1);

  if (COMPARATORS != 15 && COMPARATORS != 31) begin : g_count
    $fatal(1, "boaflash_enc takes 15 or 31 comparators");
  end

  logic [CODE_BITS-1:0] ones;
  logic                 valid;

  always_comb begin
    ones = '0;
    for (int n = 0; n < COMPARATORS; n++)
      ones = ones + CODE_BITS'(cmp[n]);
  end

  // Hold the code at 0 through calibration, because the comparators read the reference then
  // and an LED loop would act on their count, and through the wake count, because the front end
  // is still settling. A decision is valid when it was taken awake with cal low: the first one
  // loads on the edge where cal_done rises, or on the first edge after the wake count.
  assign valid = awake && !cal;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code  <= '0;
      ready <= 1'b0;
    end else begin
      code  <= valid ? ones : '0;
      ready <= valid;
    end

endmodule
