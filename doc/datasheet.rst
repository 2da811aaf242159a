boaflash datasheet
==================

boaflash is the photocurrent level detector of a wrist-worn pulse oximeter's LED front end, on
SKY130. It turns the photocurrent of each LED pulse into a 4-bit code that is linear in 1/I from
0.67 to 10 uA, at 1 MS/s, so the LED-current DAC can bring the next pulse to target by rescaling its
setting by (16 - code) with a shift and no divider.

A 144 kOhm TIA drives a ladder of sixteen equal res_high_po segments. Comparator n compares tap
(16 - n)/16 against one 90 mV reference, so transition n falls at 16 Vref/(16 - n) at the ladder
input, from 96 mV to 1.44 V, evenly spaced in 1/V. The code is the number of comparators that are
high. Each comparator trims its own offset at start-up with a 5-bit successive-approximation search
over a trim current in its preamp's loads (about 1 mV a step, a range of about +-16 mV), with a
half-unit cell during the search so that it rounds to the nearest step.

Pins
----

The analog part (cells/boaflash.sp) and the logic (rtl/boaflash_logic.sv) sit side by side. The
trims, cal and the comparator outputs run between them and are not pins of the whole.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - pin
     - direction
     - function
   * - iin
     - in
     - photodiode cathode, summing node held at vss; 10 pF photodiode at zero bias
   * - vref
     - in
     - 90 mV reference, also the calibration input
   * - iref
     - in
     - 10 uA master current into the bias
   * - clk
     - in
     - 1 MHz clock; comparators decide on the falling edge, the logic registers on the rising edge
   * - rst_n
     - in
     - asynchronous assert, synchronous release; every release starts a calibration
   * - code[3:0]
     - out
     - number of comparators high, one cycle after the sample; 0 until cal_done
   * - cal_done
     - out
     - high once calibration has ended, until the next reset
   * - tia_out
     - out
     - TIA output, the ladder input (for test)
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V

Operation
---------

Reset must stay asserted for at least 20 us after the supply and the master current are valid,
because the trim bias line takes up to 14.0 us to settle (bias_settle, ss_cold). After release,
calibration takes 10 clock cycles: two to settle with every comparator's inputs on the reference,
one cycle a trim bit from the most significant down, and one to return the inputs to the ladder.
``code`` holds 0 until ``cal_done`` rises and follows the comparators from the next edge, one cycle
after each sample. A reset at any time, mid-run included, starts a new calibration.

Transfer
--------

The law is held at the ladder input, so the photocurrent span moves with the TIA's transresistance,
which follows the res_high_po corner. The transresistance below is the slope between 1 and 8 uA of
the TIA schematic, from the model bench's block simulations in the CI run recorded in the README.

.. list-table::
   :header-rows: 1

   * - corner
     - transresistance (kOhm)
     - photocurrent at transition 1 (uA)
     - photocurrent at transition 15 (uA)
     - TIA time constant (ns)
   * - tt (1.8 V, 27 C)
     - 143.8
     - 0.665
     - 10.01
     - 187
   * - ss_cold (1.7 V, 0 C)
     - 159.9
     - 0.599
     - 9.00
     - 216
   * - ff_hot (1.9 V, 70 C)
     - 126.9
     - 0.752
     - 11.34
     - 162

.. image:: transfer.png

The code against the ladder input in the detector runs of the README's CI run (TIA and bias
schematic, core extracted), one sample a clock, eight samples a code, with the law in grey.

.. image:: transition_error.png

Each transition's error in local steps (a local step is the width of the code above it), as an upper
bound over the bracket of the samples on either side, from the same runs: nominal and two mismatch
samples at each corner. The locked limit is 0.5 step and the stretch goal 0.25.

Results
-------

Every row of signoff/boaflash.toml and signoff/core.toml, all from the CI run recorded in the
README (TIA and bias schematics, core extracted; the model with its parameters from block
simulations of the same netlists; the logic through its benches and the stock OpenROAD flow).
Worst over the corners, and over the mismatch samples where the row has them.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 14 30

   * - row
     - limit
     - figure
     - where
     - netlist
   * - function_typical, function
     - at most 1 code
     - 0
     - every corner
     - TIA and bias schematic, core extracted
   * - transition_error (mismatch)
     - at most 0.5 step
     - 0.183
     - ff_hot sample 2
     - TIA and bias schematic, core extracted
   * - transition_error_stretch
     - at most 0.25 step
     - 0.183
     - ff_hot sample 2
     - TIA and bias schematic, core extracted
   * - transition_error_core
     - at most 0.5 step
     - 0.133
     - every corner
     - core extracted alone
   * - residual_offset (mismatch)
     - at most 2 mV
     - 0.7
     - ff_hot
     - bias schematic, core extracted
   * - untrimmed_offset (mismatch, reported)
     - none
     - 5.0 mV
     - every corner
     - bias schematic, core extracted
   * - calibration_cycles
     - at most 32
     - 10
     - every corner
     - transistors with the logic
   * - power
     - at most 0.9 mW
     - 0.328 mW
     - tt
     - TIA and bias schematic, core extracted
   * - tia_phase_margin
     - at least 50 deg
     - 56.7
     - ff_hot
     - schematic
   * - tia_settling
     - at most 3 mV
     - 0.002
     - ff_hot
     - schematic
   * - tia_swing (at 1.7 V)
     - at least 1.55 V
     - 1.677
     - ff_hot
     - schematic
   * - tia_offset (mismatch, reported)
     - none
     - 13.9 nA
     - ff_hot sample 1
     - schematic
   * - tia_noise (stretch)
     - at most 0.5 mV rms
     - 0.195
     - ff_hot
     - schematic, estimated from .noise
   * - model_agreement
     - at most 0.25 step
     - 0.0415
     - ff_hot
     - model against the extracted core
   * - model_transition_error
     - at most 0.5 step
     - 0.0078
     - every corner
     - model
   * - trim_range
     - at least 12 mV
     - 14.6
     - ss_cold
     - model, from the extracted core
   * - led_loop
     - at most 1 pulse
     - 1
     - every corner
     - model
   * - logic_bench
     - 0 failures
     - 0
     - no corner
     - RTL with the model, Verilator
   * - logic_reset
     - 0 unknown outputs
     - 0
     - no corner
     - RTL, Icarus
   * - flow_setup
     - at least 0 ns
     - 46.67
     - slow (ss, 100 C, 1.60 V)
     - routed, 5 % derate
   * - flow_hold
     - at least 0 ns
     - 0.196
     - fast (ff, -40 C, 1.95 V)
     - routed, 5 % derate
   * - flow_violations
     - 0
     - 0
     - no corner
     - routed
   * - recovery_errors
     - 0 decisions
     - 0
     - every corner
     - core extracted alone
   * - ladder_tap_error
     - at most 0.01 step
     - 1e-5
     - every corner
     - core extracted alone
   * - trim_sign_low, trim_sign_high
     - 7 to 13 codes
     - 8 to 10
     - ff_hot, tt
     - bias schematic, core extracted
   * - preamp_saturation
     - at least 150 mV
     - 259
     - ff_hot
     - core extracted
   * - preamp_saturation_slow_hot
     - at least 150 mV
     - 239
     - ss, 1.7 V, 70 C
     - core extracted
   * - bias_settle
     - at most 20 us
     - 14.0
     - ss_cold
     - bias schematic, core extracted as load
   * - trim_bias_at_release
     - at most 0.1 mV
     - 0.017
     - ff_hot
     - TIA and bias schematic, core extracted
   * - trim_bias_at_release_core
     - at most 0.1 mV
     - 5.3e-4
     - ss_cold
     - core extracted, bias schematic

Model
-----

model/boaflash_model.sv is a real-number model of the TIA, ladder and comparators with the top's
ports, so the same logic drives it. Its parameters come from block simulations on transistors at
each corner (the model bench), and its transitions, found by bisection under the real logic, lie
within 0.042 step of the extracted core's at every corner (model_agreement). Over 20 mismatch
draws a corner (``make model-sweeps``, model with parameters from block simulations), the worst
transition error at 64 samples a code was 0.095 step, the mean of the draws' worst 0.065 to 0.073
step, and no draw came near the 0.5 step limit (doc/model_sweeps.rst).

TIA offset
----------

The TIA's offset is not trimmed. It moves every transition by the same photocurrent, so it is
given as photocurrent: the intercept of the output against photocurrent between 0.67 and 1.34 uA,
divided by the slope. Over 20 mismatch samples a corner (``make mismatch``, TIA schematic) it lies
between -16.5 and +22.2 nA, 2.5 to 3.3 % of the photocurrent at transition 1. CI's three samples a
corner gave at most 13.9 nA.

Power
-----

0.328 mW at tt, 1.8 V, 27 C and 1 MS/s over the detector's photocurrent ramp, the 10 uA master
current included (TIA and bias schematic, core extracted). The logic is simulated in d_cosim and
draws nothing in ngspice. The stock flow's own power report of the routed logic, with its default
switching activity, gives 11.2 to 11.3 uW at its slow and fast corners.

TIA
---

.. image:: tia.png

The TIA output after a 0.67 to 10 uA photocurrent step with a 20 ns edge (tia_step), and its loop
gain with the photodiode, ladder and core as load at 0.67 and 10 uA (tia_loop, Middlebrook's
double injection), at each corner, TIA and bias schematic with the extracted core, from the CI run
recorded in the README. Loop crossover
is 2.0 to 2.3 MHz with 56.7 to 69.6 deg of phase margin.

LED loop
--------

The LED DAC aims at code 12 and sets the next pulse to its setting times (16 - code)/4. From any
start in range, held until the detector has settled, one pulse brings the photocurrent within one
code of target at every corner (led_loop, the model with each corner's block simulations).

.. image:: led_loop.png

A synthetic pulse train on the model at tt (``make led-loop`` on the parameters that the CI run's
model bench wrote at tt): a PPG at 1 Hz with a 2 % pulsatile part, a perfusion
step to 0.5 % at 1 s, 2 Hz from 1.5 s, a 3:1 motion step at 2 s, and 0.3 uA of ambient light. Away
from the steps no pulse misses code 12 by more than one. The ambient light is not rescaled with
the LED, so after the motion step the loop takes one pulse at tt and ff_hot and two at ss_cold.

Layout
------

.. image:: core_layout.png

The comparator core, 467.8 um by 116.8 um: fifteen slices and a dummy at each end at a 26.4 um
pitch, the ladder's bars in the lanes between them (``make layout``). The TIA and the bias are not
drawn yet.

.. image:: flow_layout.png

The logic after the stock OpenROAD flow on sky130hd: 677 cells, 5,667 um2 of cells on a 10,572 um2
die (``make flow``).
