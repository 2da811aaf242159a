// The model's codes along the law at 64 samples a code, as a detector record, under the real logic
`timescale 1ns / 1ps

module linearity_tb #(
  parameter int COMPARATORS = 15
);

  localparam string BENCH     = "linearity_tb";
  localparam int    PER_CODE  = 64;
  // Four samples above the top transition reach 1/16 code over it, as the detector's top sample
  // does. On the log law an offset moves the top transition as far as any other (0.118 step a mV),
  // so the walk goes on for half a code there.
  localparam int    ABOVE_TOP = COMPARATORS == 31 ? PER_CODE / 2 : 4;
  localparam int    SAMPLES   = COMPARATORS * PER_CODE + ABOVE_TOP;

  `include "bench.svh"

  int hold_cycles;

  // A failed run leaves the record empty, so it reads as truncated.
  int out_file = open_file("out");

  // Ladder input as the model's TIA gives it at the deciding falling edge, and the code that
  // the encoder registers on the next rising edge
  task automatic sample(input real v, output real vin, output int found);
    iin = (v - model.tia_voff) / model.tia_rt;
    repeat (hold_cycles) @(posedge clk);
    @(negedge clk) #1ns vin = model.tia_out;
    @(posedge clk) #1ns found = int'(code);
  endtask

  initial begin
    real x, vin;
    int  found, cycles;

    // Settle each level for 30 time constants before its deciding edge
    #1ns hold_cycles = int'($ceil(30.0 * model.tia_tau / PERIOD));

    calibrate(cycles);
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
