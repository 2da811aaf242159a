// The model's transitions under the real logic, by bisection at the ladder input
`timescale 1ns / 1ps

module model_tb;

  localparam realtime HALF_PERIOD = 500ns;
  localparam real     PERIOD      = 1e-6;
  localparam real     VREF_LAW    = 0.09;
  localparam int      CAL_LIMIT   = 32;
  localparam real     RESOLUTION  = 1e-5;

  bit          clk;
  logic        rst_n;
  real         iin;
  logic [14:0] cmp;
  logic [74:0] trim;
  logic        cal;
  logic        cal_done;
  logic [3:0]  code;
  real         tia_out;

  int  hold_cycles;
  int  cal_cycles;
  real transition [1:15];

  // Open +out at elaboration, before the model reads its file and can fail, so a failed run
  // leaves it empty. It gets "transition N VOLTS", "trim N CODE" and "cal_cycles N".
  int  out_file = open_out();

  function automatic int open_out();
    string path;
    int    fd;
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "model_tb: no output file (+out=PATH)");
    fd = $fopen(path, "w");
    if (fd == 0)
      $fatal(1, "model_tb: cannot write %s", path);
    return fd;
  endfunction

  boaflash_model model (.iin, .clk, .cal, .trim, .out(cmp), .tia_out);

  boaflash_logic logic_top (.clk, .rst_n, .cmp, .trim, .cal, .cal_done, .code);

  always #(HALF_PERIOD) clk = ~clk;

  // Law at the ladder input, with one more local step above transition 15
  function automatic real law(int n);
    if (n == 16)
      return 2.0 * law_at(15) - law_at(14);
    return law_at(n);
  endfunction

  function automatic real law_at(int n);
    return 16.0 * VREF_LAW / real'(16 - n);
  endfunction

  function automatic real local_step(int n);
    return n == 15 ? law_at(15) - law_at(14) : law_at(n + 1) - law_at(n);
  endfunction

  // Code for a ladder-input voltage, once the TIA has settled
  task automatic code_at(input real v, output int found);
    iin = (v - model.tia_voff) / model.tia_rt;
    repeat (hold_cycles) @(posedge clk);
    #1ns found = int'(code);
  endtask

  task automatic calibrate();
    iin = 0.0;
    rst_n = 1'b1;
    #10ns rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #200ns rst_n = 1'b1;
    cal_cycles = 0;
    while (cal_done !== 1'b1) begin
      if (cal_cycles == CAL_LIMIT)
        $fatal(1, "model_tb: calibration not done %0d cycles after reset release", CAL_LIMIT);
      @(posedge clk) #1ns;
      cal_cycles++;
    end
  endtask

  task automatic bisect(int n);
    real low = law(n - 1), high = law(n + 1), middle;
    int  found;

    code_at(low, found);
    if (found >= n)
      $fatal(1, "model_tb: transition %0d not bracketed, code %0d at %.6g V", n, found, low);
    code_at(high, found);
    if (found < n)
      $fatal(1, "model_tb: transition %0d not bracketed, code %0d at %.6g V", n, found, high);

    while (high - low > RESOLUTION * local_step(n)) begin
      middle = 0.5 * (low + high);
      code_at(middle, found);
      if (found >= n)
        high = middle;
      else
        low = middle;
    end
    transition[n] = 0.5 * (low + high);
  endtask

  initial begin
    // Hold each level for 30 time constants, so a 2 V change settles to 1e-13 V
    #1ns hold_cycles = int'($ceil(30.0 * model.tia_tau / PERIOD)) + 1;

    calibrate();
    for (int n = 1; n <= 15; n++)
      bisect(n);

    for (int n = 1; n <= 15; n++)
      $fdisplay(out_file, "transition %0d %.9g", n, transition[n]);
    for (int n = 1; n <= 15; n++)
      $fdisplay(out_file, "trim %0d %0d", n, trim[5 * (n - 1) +: 5]);
    $fdisplay(out_file, "cal_cycles %0d", cal_cycles);
    $fclose(out_file);
    $finish;
  end

endmodule
