// Calibration controller and encoder behind one reset synchroniser
module boaflash_logic #(
  parameter int COMPARATORS = 15
) (
  input  logic                             clk,
  input  logic                             rst_n,
  input  logic [COMPARATORS-1:0]           cmp,
  output logic [5*COMPARATORS-1:0]         trim,
  output logic                             cal,
  output logic                             cal_done,
  output logic [$clog2(COMPARATORS+1)-1:0] code
);

  logic [1:0] rst_sync;
  logic       rst_sync_n;

  // Reset asserts at once and releases on the second rising edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rst_sync <= '0;
    else
      rst_sync <= {rst_sync[0], 1'b1};

  assign rst_sync_n = rst_sync[1];

  boaflash_ctrl #(.COMPARATORS(COMPARATORS)) ctrl (
    .clk,
    .rst_n   (rst_sync_n),
    .cmp,
    .trim,
    .cal,
    .cal_done
  );

  boaflash_enc #(.COMPARATORS(COMPARATORS)) enc (
    .clk,
    .rst_n (rst_sync_n),
    .cal,
    .cmp,
    .code
  );

endmodule
