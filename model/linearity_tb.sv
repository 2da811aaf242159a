// The model's codes along the law at 64 samples a code, as a detector record, under the real logic
`timescale 1ns / 1ps

module linearity_tb;

  localparam realtime HALF_PERIOD = 500ns;
  localparam real     PERIOD      = 1e-6;
  localparam real     VREF_LAW    = 0.09;
  localparam int      CAL_LIMIT   = 32;
  localparam int      PER_CODE    = 64;
  // Four samples above transition 15 reach 1/16 code over it, as the detector's top sample does.
  localparam int      ABOVE_TOP   = 4;
  localparam int      SAMPLES     = 15 * PER_CODE + ABOVE_TOP;

  bit          clk;
  logic        rst_n;
  real         iin;
  logic [14:0] cmp;
  logic [74:0] trim;
  logic        cal;
  logic        cal_done;
  logic [3:0]  code;
  real         tia_out;

  int hold_cycles;

  // Open +out at elaboration, before the model reads its file and can fail, so a failed run
  // leaves it empty and the record reads as truncated.
  int out_file = open_out();

  function automatic int open_out();
    string path;
    int    fd;
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "linearity_tb: no output file (+out=PATH)");
    fd = $fopen(path, "w");
    if (fd == 0)
      $fatal(1, "linearity_tb: cannot write %s", path);
    return fd;
  endfunction

  boaflash_model model (.iin, .clk, .cal, .trim, .out(cmp), .tia_out);

  boaflash_logic logic_top (.clk, .rst_n, .cmp, .trim, .cal, .cal_done, .code);

  always #(HALF_PERIOD) clk = ~clk;

  // Ladder input at a position x in codes: 16 Vref / (16 - x)
  function automatic real position_v(real x);
    return 16.0 * VREF_LAW / (16.0 - x);
  endfunction

  // Ladder input as the model's TIA gives it at the deciding falling edge, and the code that
  // the encoder registers on the next rising edge
  task automatic sample(input real v, output real vin, output int found);
    iin = (v - model.tia_voff) / model.tia_rt;
    repeat (hold_cycles) @(posedge clk);
    @(negedge clk) #1ns vin = model.tia_out;
    @(posedge clk) #1ns found = int'(code);
  endtask

  task automatic calibrate();
    int cycles = 0;
    iin = 0.0;
    rst_n = 1'b1;
    #10ns rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #200ns rst_n = 1'b1;
    while (cal_done !== 1'b1) begin
      if (cycles == CAL_LIMIT)
        $fatal(1, "linearity_tb: calibration not done %0d cycles after reset release", CAL_LIMIT);
      @(posedge clk) #1ns;
      cycles++;
    end
  endtask

  initial begin
    real x, vin;
    int  found;

    // Settle each level for 30 time constants before its deciding edge
    #1ns hold_cycles = int'($ceil(30.0 * model.tia_tau / PERIOD));

    calibrate();
    $fdisplay(out_file, "# boaflash detector record, samples=%0d", SAMPLES);
    $fdisplay(out_file, "# written by model/linearity_tb.sv, the model under the logic at %0d samples a code",
              PER_CODE);
    $fdisplay(out_file, "sample,vin_v,code");
    for (int k = 0; k < SAMPLES; k++) begin
      x = (real'(k) + 0.5) / real'(PER_CODE);
      sample(position_v(x), vin, found);
      $fdisplay(out_file, "%0d,%.9g,%0d", k, vin, found);
    end
    $fclose(out_file);
    $finish;
  end

endmodule
