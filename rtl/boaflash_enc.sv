// Thermometer to binary by counting ones, so a bubble costs at most one code
module boaflash_enc (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal,
  input  logic [14:0] cmp,
  output logic [3:0]  code
);

  logic [3:0] ones;

  always_comb begin
    ones = '0;
    for (int n = 0; n < 15; n++)
      ones = ones + {3'b000, cmp[n]};
  end

  // Hold the code at 0 through calibration, because the comparators read the reference then
  // and an LED loop would act on their count. The first decision taken with cal low loads on
  // the edge where cal_done rises.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      code <= '0;
    else if (!cal)
      code <= ones;

endmodule
