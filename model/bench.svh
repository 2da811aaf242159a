// The model under the real logic, for the model's benches; BENCH names the bench in messages

  localparam realtime HALF_PERIOD = 500ns;
  localparam real     PERIOD      = 1e-6;
  localparam real     VREF_LAW    = 0.09;
  localparam int      CAL_LIMIT   = 32;

  bit          clk;
  logic        rst_n;
  real         iin;
  logic [14:0] cmp;
  logic [74:0] trim;
  logic        cal;
  logic        cal_done;
  logic [3:0]  code;
  real         tia_out;

  boaflash_model model (.iin, .clk, .cal, .trim, .out(cmp), .tia_out);

  boaflash_logic logic_top (.clk, .rst_n, .cmp, .trim, .cal, .cal_done, .code);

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

  // Ladder input at a position x in codes: 16 Vref / (16 - x)
  function automatic real position_v(real x);
    return 16.0 * VREF_LAW / (16.0 - x);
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
