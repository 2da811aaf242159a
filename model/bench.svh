// The model under the real logic, for the model's benches; BENCH names the bench in messages, and
// the bench's parameter COMPARATORS the variant and its law: 15 on the 1/I law, 31 (log5) on the
// log law

  localparam realtime HALF_PERIOD = 500ns;
  localparam real     PERIOD      = 1e-6;
  localparam real     VREF_LAW    = 0.09;
  localparam int      CAL_LIMIT   = 32;
  localparam int      CODE_BITS   = $clog2(COMPARATORS + 1);
  localparam bit      LOG_LAW     = COMPARATORS == 31;
  // Log law: transition 1 at 96 mV, each code a factor R_LAW = 15^(1/30) of photocurrent
  localparam real     FIRST_LAW   = 0.096;
  localparam real     R_LAW       = 15.0 ** (1.0 / 30.0);

  if (COMPARATORS != 15 && COMPARATORS != 31) begin : g_no_law
    $error("%s: no law for %0d comparators", BENCH, COMPARATORS);
  end

  bit                       clk;
  logic                     rst_n;
  logic                     sleep = 1'b0;
  real                      iin;
  logic [COMPARATORS-1:0]   cmp;
  logic [5*COMPARATORS-1:0] trim;
  logic                     cal;
  logic                     cal_done;
  logic                     ready;
  logic                     front_ready;
  logic [CODE_BITS-1:0]     code;
  real                      tia_out;

  // sleep stays low in these benches
  boaflash_model #(.COMPARATORS(COMPARATORS)) model (
    .iin, .clk, .cal, .sleep, .trim, .out(cmp), .tia_out, .ready(front_ready)
  );

  boaflash_logic #(.COMPARATORS(COMPARATORS)) logic_top (
    .clk, .rst_n, .sleep, .cmp, .trim, .cal, .cal_done, .ready, .code
  );

  always #(HALF_PERIOD) clk = ~clk;

  // Output file named by +KEY=PATH. Benches open theirs at elaboration, before the model reads
  // its parameters and can fail, so a failed run leaves the file empty.
  function automatic int open_file(string key);
    string path;
    int    fd;
    if (!$value$plusargs({key, "=%s"}, path))
      $fatal(1, "%s: no output file (+%s=PATH)", BENCH, key);
    fd = $fopen(path, "w");
    if (fd == 0)
      $fatal(1, "%s: cannot write %s", BENCH, path);
    return fd;
  endfunction

  // Ladder input at a position x in codes: 16 Vref / (16 - x), or 96 mV x 15^((x - 1)/30) for log5
  function automatic real position_v(real x);
    if (LOG_LAW)
      return FIRST_LAW * R_LAW ** (x - 1.0);
    return 16.0 * VREF_LAW / (16.0 - x);
  endfunction

  // Width of the code above transition n; the top transition takes the width of the code below
  function automatic real local_step_v(int n);
    int m = n < COMPARATORS ? n : COMPARATORS - 1;
    return position_v(real'(m + 1)) - position_v(real'(m));
  endfunction

  // Reset released between edges; the rising edges until cal_done
  task automatic calibrate(output int cycles);
    iin = 0.0;
    rst_n = 1'b1;
    #10ns rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #200ns rst_n = 1'b1;
    cycles = 0;
    while (cal_done !== 1'b1) begin
      if (cycles == CAL_LIMIT)
        $fatal(1, "%s: calibration not done %0d cycles after reset release", BENCH, CAL_LIMIT);
      @(posedge clk) #1ns;
      cycles++;
    end
  endtask
