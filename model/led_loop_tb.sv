// LED loop on the model: once a pulse the LED DAC rescales its setting by (16 - code) / 4 (4-bit),
// or steps it by 24 - code in steps of the log law's factor r (log5)
`timescale 1ns / 1ps

// The 4-bit loop aims at code 12, so the rescale is a shift by two. The log5 loop aims at code 24
// of 31: its DAC's setting is an index whose current goes as r^index, so adding (24 - code) lands
// on target as the rescale does.
//
// An LED pulse lasts two clock periods: the LED lights 100 ns after a rising edge, the comparators
// decide on the second falling edge after it, the LED goes dark 100 ns later, and the code
// registered on the next rising edge sets the following pulse. The TIA therefore starts every pulse
// from the dark and has 1.4 us before the decision, past the time that the TIA needs from the dark
// (tia_step); the decision in the middle of the pulse is not used. A pulse is on target when its
// settled ladder-input voltage lies within one code of the target by the law, so the TIA's lag
// shows up only in the codes that the loop acts on.
module led_loop_tb #(
  parameter int COMPARATORS = 15
);

  localparam string BENCH = "led_loop_tb";

  `include "bench.svh"

  // The log DAC spans the 4-bit DAC's 1 to 4095 (72 dB) in steps of r: index 0 to 92, r^92 = 4047.
  // It starts at 68, so the largest correction in range, 23 steps up from code 1, stays within
  // it, as the 4-bit DAC's start at 1024 leaves room for its largest, 15/4.
  localparam int    TARGET        = LOG_LAW ? 24 : 12;
  localparam int    DAC_MIN       = LOG_LAW ? 0 : 1;
  localparam int    DAC_MAX       = LOG_LAW ? 92 : 4095;
  localparam int    DAC_START     = LOG_LAW ? 68 : 1024;
  localparam int    STARTS        = 97;
  // Starts out of range: the TIA clipped at the top code, and code 0 with the DAC at its lowest
  // setting
  localparam int    RANGE_STARTS  = 3;
  localparam real   RANGE_UA [RANGE_STARTS] = '{40.0, 200.0, 0.2};
  localparam int    RANGE_DAC [RANGE_STARTS] = '{DAC_START, DAC_START, DAC_MIN};
  // A start still off target after as many pulses as there are codes reads that many
  localparam int    START_PULSES  = COMPARATORS + 1;
  localparam real   TRAIN_SECONDS = 3.0;
  localparam int    TRACE_EVERY   = 250;
  localparam real   PULSE_PERIOD  = 2e-6;

  int out_file = open_file("out");
  int trace_file;

  int pulses_max;
  int range_pulses_max;
  int start_miss;
  int train_miss;
  int step_pulses;

  // Law code of a photocurrent, from the model's settled TIA output
  function automatic int law_code(real current);
    real v = model.tia_rt * current + model.tia_voff;
    int  n = 0;
    for (int k = 1; k <= COMPARATORS; k++)
      if (v >= position_v(real'(k)))
        n = k;
    return n;
  endfunction

  function automatic int miss(real current);
    int n = law_code(current);
    return n > TARGET ? n - TARGET : TARGET - n;
  endfunction

  // LED DAC: rescale by (16 - code) / (16 - TARGET), a shift by two, or step by TARGET - code
  function automatic int rescale(int setting, int n);
    int next = LOG_LAW ? setting + TARGET - n : (setting * (16 - n)) >>> 2;
    return next < DAC_MIN ? DAC_MIN : next > DAC_MAX ? DAC_MAX : next;
  endfunction

  // LED current at a setting, in units of the lowest setting's
  function automatic real dac_units(int setting);
    return LOG_LAW ? R_LAW ** real'(setting) : real'(setting);
  endfunction

  // Start of a pulse: the code of the pulse before it, registered on this rising edge
  task automatic next_pulse(output int previous_code);
    @(posedge clk);
    #1ns previous_code = int'(code);
  endtask

  // The pulse: lit 100 ns after the rising edge, dark 100 ns after its second falling edge, when
  // only the ambient light is left
  task automatic light(real current, real ambient = 0.0);
    #99ns iin = current;
    @(posedge clk);
    @(negedge clk) #100ns iin = ambient;
  endtask

  // One start: eight pulses at the start's photocurrent and DAC setting, then the loop. Returns
  // the pulses until the photocurrent lies within one code of target, and keeps the worst miss
  // after that.
  task automatic start(real first, int first_setting, output int pulses);
    real gain = first / dac_units(first_setting), current;
    int  setting = first_setting, n;

    repeat (8) begin
      next_pulse(n);
      light(first);
    end
    pulses = -1;
    for (int k = 0; k < START_PULSES; k++) begin
      next_pulse(n);
      if (k > 0)
        setting = rescale(setting, n);
      current = gain * dac_units(setting);
      light(current);
      if (pulses < 0 && miss(current) <= 1)
        pulses = k;
      if (pulses >= 0 && miss(current) > start_miss)
        start_miss = miss(current);
    end
    if (pulses < 0)
      pulses = START_PULSES;
    $fdisplay(out_file, "start %.4g uA pulses %0d", 1e6 * first, pulses);
  endtask

  task automatic starts();
    real position;
    int  pulses;

    pulses_max = 0;
    range_pulses_max = 0;
    start_miss = 0;

    // In range: midpoints of equal parts of the range in codes (1/V, or log I for log5), by the
    // model's own TIA
    for (int s = 0; s < STARTS; s++) begin
      position = 1.0 + real'(COMPARATORS - 1) * (real'(s) + 0.5) / real'(STARTS);
      start((position_v(position) - model.tia_voff) / model.tia_rt, DAC_START, pulses);
      if (pulses > pulses_max)
        pulses_max = pulses;
    end

    for (int s = 0; s < RANGE_STARTS; s++) begin
      start(RANGE_UA[s] * 1e-6, RANGE_DAC[s], pulses);
      if (pulses > range_pulses_max)
        range_pulses_max = pulses;
    end
  endtask

  // Synthetic pulse train: PPG at 1 then 2 Hz, pulsatile part 2 % then 0.5 % (perfusion step
  // at 1 s), a 3:1 motion step at 2 s, and 0.3 uA of ambient light throughout. The LED gives LED_UNIT of
  // photocurrent at the DAC's lowest setting; log5 takes 5 nA, so that code 24 (5.3 uA) after the
  // motion step still lies inside the DAC's range, as code 12 does in the 4-bit train.
  localparam real AMBIENT  = 0.3e-6;
  localparam real LED_UNIT = LOG_LAW ? 5.0e-9 : 2.0e-9;

  function automatic real photocurrent(real t, int setting);
    real rate = t < 1.5 ? 1.0 : 2.0;
    real depth = t < 1.0 ? 0.02 : 0.005;
    real motion = t < 2.0 ? 1.0 : 1.0 / 3.0;
    real phase = 2.0 * 3.14159265358979 * rate * t;
    real ppg = 0.8 * $sin(phase) + 0.2 * $sin(2.0 * phase + 1.0);
    real gain = LED_UNIT * (1.0 + depth * ppg) * motion;
    return gain * dac_units(setting) + AMBIENT;
  endfunction

  task automatic train();
    int  setting = DAC_START, n, total = int'(TRAIN_SECONDS / PULSE_PERIOD);
    real t, current;

    train_miss = 0;
    step_pulses = -1;
    for (int k = 0; k < total; k++) begin
      t = real'(k) * PULSE_PERIOD;
      next_pulse(n);
      if (k > 0)
        setting = rescale(setting, n);
      current = photocurrent(t, setting);
      light(current, AMBIENT);
      if (t >= 2.0 && step_pulses < 0 && miss(current) <= 1)
        step_pulses = k - int'(2.0 / PULSE_PERIOD);
      // a step and the pulses that correct it are not misses
      if (!(k < 2 || (t >= 2.0 && t < 2.0 + 3.0 * PULSE_PERIOD)) && miss(current) > train_miss)
        train_miss = miss(current);
      if (k % TRACE_EVERY == 0 || (t >= 2.0 - 5.0 * PULSE_PERIOD && t < 2.0 + 20.0 * PULSE_PERIOD))
        $fdisplay(trace_file, "%.7f,%.5g,%0d,%0d,%0d", t, current * 1e6, setting, n, law_code(current));
    end
  endtask

  initial begin
    int cycles;

    trace_file = open_file("trace");
    $fdisplay(trace_file, "time_s,photocurrent_ua,setting,code,law_code");
    calibrate(cycles);
    starts();
    train();
    $fdisplay(out_file, "led_pulses_max %0d", pulses_max);
    $fdisplay(out_file, "led_range_pulses_max %0d", range_pulses_max);
    $fdisplay(out_file, "led_start_miss_codes %0d", start_miss);
    $fdisplay(out_file, "led_train_miss_codes %0d", train_miss);
    $fdisplay(out_file, "led_motion_step_pulses %0d", step_pulses);
    $fclose(out_file);
    $fclose(trace_file);
    $finish;
  end

endmodule
