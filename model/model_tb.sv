// The model's transitions under the real logic, by bisection in photocurrent
`timescale 1ns / 1ps

module model_tb #(
  parameter int COMPARATORS = 15
);

  localparam string BENCH      = "model_tb";
  localparam real   RESOLUTION = 1e-5;

  `include "bench.svh"

  int  hold_cycles;
  int  cal_cycles;
  real transition [1:COMPARATORS];

  // "current N AMPS", "transition N VOLTS" (the model's ladder input there), "trim N CODE" and
  // "cal_cycles N"
  int  out_file = open_file("out");

  // Law at the ladder input, with one more local step above the top transition
  function automatic real law(int n);
    if (n == COMPARATORS + 1)
      return 2.0 * law_at(COMPARATORS) - law_at(COMPARATORS - 1);
    return law_at(n);
  endfunction

  function automatic real law_at(int n);
    return position_v(real'(n));
  endfunction

  // Code for a photocurrent, once the TIA has settled
  task automatic code_at(input real current, output int found);
    iin = current;
    repeat (hold_cycles) @(posedge clk);
    #1ns found = int'(code);
  endtask

  // Photocurrent that the model's TIA turns into a ladder-input voltage
  function automatic real current_for(real v);
    return (v - model.tia_voff) / model.tia_rt;
  endfunction

  task automatic bisect(int n);
    real low = current_for(law(n - 1)), high = current_for(law(n + 1)), middle;
    int  found;

    code_at(low, found);
    if (found >= n)
      $fatal(1, "model_tb: transition %0d not bracketed, code %0d at %.6g A", n, found, low);
    code_at(high, found);
    if (found < n)
      $fatal(1, "model_tb: transition %0d not bracketed, code %0d at %.6g A", n, found, high);

    while (high - low > RESOLUTION * local_step_v(n) / model.tia_rt) begin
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

    calibrate(cal_cycles);
    for (int n = 1; n <= COMPARATORS; n++)
      bisect(n);

    for (int n = 1; n <= COMPARATORS; n++)
      $fdisplay(out_file, "current %0d %.9g", n, transition[n]);
    for (int n = 1; n <= COMPARATORS; n++)
      $fdisplay(out_file, "transition %0d %.9g", n, model.tia_rt * transition[n] + model.tia_voff);
    for (int n = 1; n <= COMPARATORS; n++)
      $fdisplay(out_file, "trim %0d %0d", n, trim[5 * (n - 1) +: 5]);
    $fdisplay(out_file, "cal_cycles %0d", cal_cycles);
    $fclose(out_file);
    $finish;
  end

endmodule
