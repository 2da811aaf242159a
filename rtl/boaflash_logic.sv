// Calibration controller and encoder behind a reset synchroniser and a sleep synchroniser. sleep
// stops the logic at once: the trims hold, the searches stop, the code falls to 0 and ready goes
// low. Its fall passes two synchroniser flops and then WAKE clock cycles, while the front end
// settles, before any search starts or resumes and before ready rises with the first code from a
// decision taken after the count. ready says that the code is valid; cal_done that the trims are
// (the calibration has finished since reset), and it stays high through sleep, so after a reset
// without sleep ready rises on the same edge as cal_done.
module boaflash_logic #(
  parameter int COMPARATORS = 15,
  parameter int WAKE = 16
) (
  input  logic                             clk,
  input  logic                             rst_n,
  input  logic                             sleep,
  input  logic [COMPARATORS-1:0]           cmp,
  output logic [5*COMPARATORS-1:0]         trim,
  output logic                             cal,
  output logic                             cal_done,
  output logic                             ready,
  output logic [$clog2(COMPARATORS+1)-1:0] code
);

  if (WAKE < 1 || WAKE > 255) begin : g_wake
    $fatal(1, "boaflash_logic takes a wake count of 1 to 255 cycles");
  end

  localparam int COUNT_BITS = $clog2(WAKE + 1);

  logic [1:0]            rst_sync;
  logic                  rst_sync_n;
  logic                  sync_clear_n;
  logic [1:0]            sleep_sync;
  logic [COUNT_BITS-1:0] wake_count;
  logic                  awake;
  logic [1:0]            restart;
  logic                  ctrl_rst_n;
  logic                  enc_rst_n;

  // Reset asserts at once and releases on the second rising edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rst_sync <= '0;
    else
      rst_sync <= {rst_sync[0], 1'b1};

  assign rst_sync_n = rst_sync[1];

  // Sleep asserts at once and releases on the second rising edge after it falls. Reset clears it
  // while sleep is low, so that no power-up state reloads the wake count. The clear is gated by
  // sleep, so set and clear never overlap, and a sleep that falls in reset clears it at once in
  // simulation as in the set-and-clear flop that it maps to.
  assign sync_clear_n = rst_n || sleep;

  always_ff @(posedge clk or posedge sleep or negedge sync_clear_n)
    if (sleep)
      sleep_sync <= '1;
    else if (!sync_clear_n)
      sleep_sync <= '0;
    else
      sleep_sync <= {sleep_sync[0], 1'b0};

  // Wake count, loaded while the synchroniser is set and then down to 0. Reset clears it, and with
  // it a count in progress.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      wake_count <= '0;
    else if (sleep_sync[1])
      wake_count <= COUNT_BITS'(WAKE);
    else if (wake_count != '0)
      wake_count <= wake_count - 1'b1;

  assign awake = !sleep_sync[1] && wake_count == '0;

  // A search cut short by sleep restarts from its reset state after the count, rather than
  // resuming, because sleep stops it asynchronously and an edge that meets the stop can leave the
  // bit under test, the next probe and the cycle count half updated. The restart is taken from
  // cal_done, which only rises once every trim is decided, through two flops, so that a restart
  // sampled as sleep rises is resolved before it reaches the controller's reset.
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      restart <= '0;
    else
      restart <= {restart[0], !awake && !cal_done};

  assign ctrl_rst_n = rst_sync_n && !restart[1];
  assign enc_rst_n  = rst_sync_n && !sleep;

  boaflash_ctrl #(.COMPARATORS(COMPARATORS)) ctrl (
    .clk,
    .rst_n   (ctrl_rst_n),
    .awake,
    .cmp,
    .trim,
    .cal,
    .cal_done
  );

  boaflash_enc #(.COMPARATORS(COMPARATORS)) enc (
    .clk,
    .rst_n (enc_rst_n),
    .awake,
    .cal,
    .cmp,
    .code,
    .ready
  );

endmodule
