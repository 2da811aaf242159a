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
trims, cal and the comparator outputs run between them and are not pins of the whole; sleep goes to
both. The real-number model (model/boaflash_model.sv) has the same pins.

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
     - asynchronous assert, synchronous release; clears the wake count; every release starts a
       calibration
   * - sleep
     - in
     - high stops every analog current and holds the trims; asynchronous assert, released through
       a synchroniser and a 16-cycle wake count; the clock may stop while it is high, and should
       stop high
   * - code[3:0]
     - out
     - number of comparators high, one cycle after the sample; 0 until ready, which rises with
       the first valid code
   * - ready
     - out
     - the code is valid: low in sleep, through calibration and for the wake count after sleep
       falls; rises with the first code from a decision taken after the count
   * - cal_done
     - out
     - high once calibration has ended, until the next reset; stays high through sleep
   * - tia_out
     - out
     - TIA output, the ladder input (for test)
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V

Operation
---------

Reset must stay asserted for at least 20 us after the supply and the master current are valid, the
design's minimum wait; the trim bias line settles within 8.0 us at ss_cold (bias_settle, extracted
front end, in the CI run recorded in the README) and within 8.0 us at every crossing of the
specification's ranges (ss_hot, ``make crossings``, doc/crossings.rst). After release, calibration
takes 10 clock cycles: two to settle with every comparator's inputs on the reference, one cycle a
trim bit from the most significant down, and one to return the inputs to the ladder. ``cal_done``
and ``ready`` rise on the 11th edge after release, the edge that brings the first code of a normal
sample, and ``code`` then follows the comparators one cycle after each sample. Reset clears every
flop of the logic, the wake count and the sleep synchroniser among them (the synchroniser while
sleep is low), so the 11th edge holds from any power-up state (the power-up test, rows
``calibration_cycles_power_up`` and ``calibration_edge_power_up``). The clock need not run while
reset is held: calibration ends on that edge whether the clock runs through the reset wait or starts
at release. Whenever ``ready`` is high, ``code`` is a real sample's. A reset at any time, mid-run
included, starts a new calibration. Since sleep stops the master current and reset ends a wake
count, a reset held across sleep's fall, or asserted during the wake count, must stay asserted 20 us
after sleep falls.

The comparators decide on the falling edge of clk, so the photocurrent must be settled before it.
After 2 us of dark (the TIA's output on the bottom rail) the output comes within a quarter of a
local step of its final value 1.01 us after the photocurrent steps to 0.67 uA, transition 1's level
at the nominal 144 kOhm, at tt (tia_step, extracted front end with the extracted core as its load,
in the CI run recorded in the README). An LED pulse must be lit at least 1.2 us before the deciding
edge at tt, ss_cold and ff_hot; the wake bench lights its first pulse after a wake 1.2 us before the
decision and reads no wrong code at those corners (same run). At the ss_hot crossing, from a long
dark and at the first decisions after a wake, 1.2 us fails: the output is still more than a quarter
step high (a transient of the extracted front end and core at that crossing, stepped to the corner's
own transition-1 photocurrent, run outside the project's benches). tia_step reads 1.12 us there with
its own stimulus, which at ss_hot's high resistors lands above transition 1. Within the range, from
one level to the next, the TIA settles far faster.

Sleep
-----

.. image:: sleep_timing.png

Between LED pulses, ``sleep`` high stops every analog current: the bias's master path opens and its
gate line goes to vss, the iref pin is clamped to vdd (an outside PMOS master source loses its
headroom and stops), vbp, vbpc and vbt go to vdd, vbn to vss, and the TIA's load line to vdd. The
logic holds the trims and ``cal_done``; the code falls to 0 and ``ready`` goes low at once, without
a clock edge. Stop the clock high while asleep: stopped low, the core's latches sit in evaluate with
their preamps off and draw hundreds of microamperes (below). When sleep falls, a kick of about 5 us
inside the bias pulls vbt down from vdd and its diode settles it from below; the logic counts two
synchroniser edges and 16 wake cycles, and ``ready`` rises on the 19th rising edge after sleep
falls, with the code of the decision on the falling edge before it. Light the LED at least 1.2 us
before that decision at tt, ss_cold and ff_hot, as from any dark; at the ss_hot crossing 1.2 us
fails for the first decisions after a wake (section "Operation"). A search cut short by sleep, or a
reset released in sleep, starts afresh after the count.

The plot is the wake bench at tt (extracted front end and core with the logic in d_cosim, in the CI
run recorded in the README): sleep with the clock running for 10 cycles and then stopped high for
30 us, the clock restarting, sleep falling 0.1 period after a rising edge, the LED lit 1.2 us before
the first valid decision.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 12 14

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
     - row
   * - analog standby, clock stopped high (uA)
     - at most 0.5
     - 0.031
     - 0.0030
     - 3.25
     - standby
   * - analog current asleep, clock running (uA)
     - none
     - 3.31
     - 0.885
     - 35.0
     - printed beside it
   * - wake, sleep falling to the first valid code (cycles)
     - at most 20
     - 19
     - 19
     - 19
     - wake_cycles
   * - wrong decisions with ready high
     - 0
     - 0
     - 0
     - 0
     - wake_errors
   * - vbt at the first valid decision, from its final value (mV)
     - at most 0.5
     - 0.025
     - 0.022
     - 0.037
     - vbt_at_ready
   * - comparator 1's residual offset after the wake (mV)
     - at most 2
     - 0.774
     - 0.737
     - 0.721
     - residual_offset_wake
   * - active power, awake and clocked (mW)
     - none
     - 0.328
     - 0.298
     - 0.364
     - printed
   * - energy of a wake, sleep falling to ready (nJ)
     - none
     - 7.92
     - 7.40
     - 8.64
     - printed

The standby current is the analog supply's, master current path included, averaged over the last
10 us with the clock stopped, from a transient. It misses its 0.5 uA at ff_hot: the front end draws
under a nanoampere asleep, and the rest is the off-state leakage of the core's latches, trim
steering and clock driver at 1.9 V and 70 C, which a sleep switch in the core's supply will remove
when the core is redrawn (signoff/pending). The logic beside it leaks 3.98 uA from its
routed netlist at ff_100C_1v95, the kit's hottest fast Liberty and an upper bound at 70 C, and
0.0024 uA at the flow's fast corner ff_n40C_1v95 (``make flow``, in the CI run of 4528180 recorded
in the README). With the clock stopped low, the core alone drew 0.27 to 0.42 mA at ff_hot (design notes).

.. image:: average_power.png

Average analog power against LED pulse rate at each corner, from the wake bench's figures: at each
pulse one wake's energy and two clock periods at the active power, and the standby current between
pulses. At 100 pulses a second it is 0.91 uW at tt, 0.80 uW at ss_cold and 7.1 uW at ff_hot, where
the core's leakage dominates, against 0.328 mW awake; at 1000 pulses a second 8.6, 8.0 and 15.4 uW.
The logic's own power is not in these figures.

Transfer
--------

The law is held at the ladder input, so the photocurrent span moves with the TIA's transresistance,
which follows the res_high_po corner. The transresistance below is the slope between 1 and 8 uA of
the extracted front end, and the photocurrents include its output offset, from the model_law
bench's block simulations in the CI run recorded in the README.

.. list-table::
   :header-rows: 1

   * - corner
     - transresistance (kOhm)
     - photocurrent at transition 1 (uA)
     - photocurrent at transition 15 (uA)
     - TIA time constant (ns)
   * - tt (1.8 V, 27 C)
     - 143.9
     - 0.668
     - 10.01
     - 215
   * - ss_cold (1.7 V, 0 C)
     - 159.9
     - 0.600
     - 9.00
     - 258
   * - ff_hot (1.9 V, 70 C)
     - 127.0
     - 0.757
     - 11.34
     - 181

.. image:: transfer.png

The code against the ladder input in the detector runs of the README's CI run (front end and core
extracted), one sample a clock, eight samples a code, with the law in grey.

.. image:: transition_error.png

Each transition's error in local steps (a local step is the width of the code above it), as an upper
bound over the bracket of the samples on either side, from the same runs: nominal and two mismatch
samples at each corner. The locked limit is 0.5 step and the stretch goal 0.25.

Results
-------

Every row of signoff/boaflash.toml, signoff/frontend.toml and signoff/core.toml, all from the CI
run of d678c49 recorded in the README (front end and core extracted; the model with its parameters
from block simulations of the same netlists), but the logic's rows (its benches, the power-up test
and the stock OpenROAD flow), which are from the CI run of 4528180 recorded there; that run gave
the other rows' figures again. Worst over the corners, and over the mismatch samples where the row has them. Every row is
met but the analog standby current at ff_hot, which stands in signoff/pending (section "Sleep").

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
     - 1
     - tt
     - front end and core extracted
   * - transition_error (mismatch)
     - at most 0.5 step
     - 0.180
     - ff_hot sample 1
     - front end and core extracted
   * - transition_error_stretch
     - at most 0.25 step
     - 0.180
     - ff_hot sample 1
     - front end and core extracted
   * - transition_error_core
     - at most 0.5 step
     - 0.176
     - tt
     - core extracted alone
   * - residual_offset (mismatch)
     - at most 2 mV
     - 0.9
     - ff_hot sample 2
     - front end and core extracted
   * - untrimmed_offset (mismatch, reported)
     - none
     - 5.0 to 6.0 mV
     - every corner
     - front end and core extracted
   * - calibration_cycles
     - at most 32
     - 11
     - every corner
     - transistors with the logic
   * - power
     - at most 0.9 mW
     - 0.332 mW
     - tt
     - front end and core extracted
   * - tia_phase_margin, tia_phase_margin_frontend
     - at least 50 deg
     - 64.5
     - ff_hot
     - front end extracted, core extracted as load
   * - tia_phase_margin_reserve
     - at least 60 deg
     - 64.5
     - ff_hot (61.5 at the ss_hot crossing)
     - front end extracted, core extracted as load
   * - tia_settling
     - at most 3 mV
     - 0.063
     - ss_cold
     - front end extracted, core extracted as load
   * - tia_swing (at 1.7 V)
     - at least 1.55 V
     - 1.678
     - ff_hot
     - front end extracted
   * - tia_swing_reserve (at the corner's supply)
     - at least 1.60 V
     - 1.683
     - ss_cold (1.7 V)
     - front end extracted
   * - tia_offset (mismatch, reported)
     - none
     - -0.7 to +5.0 nA
     - every corner
     - front end extracted
   * - tia_offset_steps (mismatch, mean and 3 sigma of 20 draws)
     - -0.25 to +0.25 step
     - -0.160 to +0.173
     - ff_hot, mean and 3 sigma of 20
     - front end extracted, core extracted as load
   * - tia_noise (stretch)
     - at most 0.5 mV rms
     - 0.139
     - ff_hot
     - front end extracted, estimated from .noise
   * - tia_noise_density (at 19.95 kHz)
     - at least 40 nV/sqrt(Hz)
     - 58.5
     - ss_cold
     - front end extracted, core extracted as load
   * - tia_noise_10mhz (100 Hz to 10 MHz, reported)
     - none
     - 0.543 mV rms
     - ff_hot
     - front end extracted, core extracted as load
   * - tia_settle_before_edge (reported; after 2 us of dark, to 0.67 uA and to 10 uA)
     - none
     - 1089 ns
     - ss_cold (1118 at the ss_hot crossing, same stimulus)
     - front end extracted, core extracted as load
   * - model_agreement
     - at most 0.25 step
     - 0.04
     - every corner
     - model against the extracted front end and core
   * - model_transition_error
     - at most 0.5 step
     - 0.07
     - every corner
     - model
   * - trim_range
     - at least 12 mV
     - 14.7
     - ss_cold
     - model, from the extracted front end and core
   * - led_loop
     - at most 1 pulse
     - 1
     - every corner
     - model
   * - led_range
     - at most 4 pulses
     - 3
     - every corner
     - model
   * - led_start_miss
     - at most 1 code
     - 1
     - every corner
     - model
   * - led_train_miss
     - at most 1 code
     - 1
     - ff_hot
     - model
   * - led_motion_step
     - at most 2 pulses
     - 1
     - every corner
     - model
   * - led_tia_decision
     - at most 0.25 step
     - 0.092
     - ss_cold
     - model against the extracted front end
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
   * - calibration_cycles_power_up, calibration_cycles_power_up_clocked
     - at most 32 cycles
     - 11, 11
     - every power-up state of the wake count and sleep synchroniser; clock from release, clock
       through reset
     - RTL, Icarus
   * - calibration_edge_power_up
     - 0 power-ups
     - 0
     - cal_done off the 11th edge, or ready apart from it
     - RTL, Icarus
   * - flow_setup
     - at least 0 ns
     - 46.57
     - slow (ss, 100 C, 1.60 V)
     - routed, 5 % derate
   * - flow_hold
     - at least 0 ns
     - 0.200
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
     - 9 to 11
     - tt, ss_cold
     - front end and core extracted
   * - preamp_saturation
     - at least 150 mV
     - 260
     - ff_hot
     - front end and core extracted
   * - preamp_saturation_slow_hot
     - at least 150 mV
     - 238
     - ss, 1.7 V, 70 C
     - front end and core extracted
   * - bias_settle
     - at most 20 us
     - 8.0
     - ss_cold
     - front end extracted, core extracted as load
   * - trim_bias_at_release
     - at most 0.1 mV
     - 0.0086
     - ff_hot
     - front end and core extracted
   * - trim_bias_at_release_core
     - at most 0.1 mV
     - 7.7e-5
     - ff_hot
     - core extracted, bias schematic
   * - standby (clock stopped high)
     - at most 0.5 uA
     - 3.25, missed (pending)
     - ff_hot
     - front end and core extracted, with the logic
   * - wake_cycles
     - at most 20
     - 19
     - every corner
     - front end and core extracted, with the logic
   * - wake_errors
     - 0 decisions
     - 0
     - every corner
     - front end and core extracted, with the logic
   * - vbt_at_ready
     - at most 0.5 mV
     - 0.037
     - ff_hot
     - front end and core extracted, with the logic
   * - residual_offset_wake
     - at most 2 mV
     - 0.774
     - tt
     - front end and core extracted, with the logic
   * - logic leakage (flow figure, reported)
     - none
     - 3.98 uA
     - ff_100C_1v95 Liberty
     - routed logic

Model
-----

model/boaflash_model.sv is a real-number model of the TIA, ladder and comparators with the top's
ports, so the same logic drives it. Its parameters come from block simulations on transistors at
each corner, and its transitions are found by bisection in photocurrent under the real logic. The
extracted front end and core are then run on a photocurrent staircase with samples 0.04, 0.12 and
0.25 local step either side of each model transition, so the model's TIA is compared as well as its
ladder and comparators. The model lies within 0.04 step of the transistors at every corner
(model_agreement in the CI run recorded in the README, the figure that a model within 0.04 step of
the truth reads). Over 20 mismatch draws a corner (``make model-sweeps``, model with parameters from
block simulations of the previous schematic TIA), the worst transition error at 64 samples a code
was 0.095 step, the mean of the draws' worst 0.065 to 0.073 step, and no draw came near the 0.5 step
limit (doc/model_sweeps.rst).

TIA offset
----------

The TIA's offset is not trimmed. It moves every transition by the same photocurrent, so it is
given as photocurrent and in local steps at transition 1, where a step is narrowest (6.86 mV at the
ladder input, 47.6 nA of photocurrent at 144 kOhm). The offset is the intercept of the output
through two operating points at 0.67 and 1.34 uA, divided by the slope between them (tia_offset).
Over 20 mismatch draws a corner on the extracted front end, the mean less and plus three sigma lie
within -0.160 to +0.173 step (tia_offset_steps, at most 0.25 step either way, in the CI
run recorded in the README); the nominal offset is at most 0.018 step at every crossing
(``make crossings``). The transition error of the Results table is taken at the ladder input and
does not include it.

Power
-----

0.332 mW at tt, 1.8 V, 27 C and 1 MS/s over the detector's photocurrent ramp, the 10 uA master
current included (front end and core extracted, the detector at tt in the CI run recorded in the
README). The logic is simulated in d_cosim and draws nothing in ngspice. The stock flow's own power
report of the routed logic, with its default switching activity, gives 12.9 and 13.8 uW at its slow
and fast corners (688 cells, the CI run of 4528180). In sleep see the section "Sleep".

TIA
---

.. image:: tia.png

The TIA output after a 0.67 to 10 uA photocurrent step with a 20 ns edge (tia_step), and its loop
gain with the photodiode, ladder and core as load at 0.67 and 10 uA (tia_loop, Middlebrook's
double injection between amp_out and tia_out), at each corner, front end and core extracted, from
the CI run recorded in the README. Loop crossover is 2.2 to 3.3 MHz with 64.5 to
83.5 deg of phase margin at the three corners; the worst crossing of the specification's ranges
is ss_hot, 61.5 deg at 10 uA (``make crossings``, doc/crossings.rst).

The TIA's output noise with the photodiode at 5 uA, from ngspice's .noise on the extracted front end
with the extracted core as its load (CI run recorded in the README):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - row
   * - output noise, 100 Hz to 1 MHz, the specification's band (mV rms)
     - 0.128
     - 0.118
     - 0.139
     - tia_noise, at most 0.5
   * - output noise, 100 Hz to 10 MHz, past the loop's crossover (mV rms)
     - 0.440
     - 0.372
     - 0.543
     - tia_noise_10mhz, reported
   * - output density at 19.95 kHz, where Rf's noise dominates (nV/sqrt(Hz))
     - 59.1
     - 58.5
     - 60.6
     - tia_noise_density, at least 40

The comparators see the wider band, which runs past the loop's crossover; its figure is 3.2 to 3.9
times the specification's, 0.54 mV rms at most, about 0.08 local step at transition 1.

LED loop
--------

The LED DAC aims at code 12 and sets the next pulse to its setting times (16 - code)/4. The LED is
dark between pulses; each pulse lasts two clock periods and is decided 1.4 us after it lights, past
the TIA's settling from the dark. From any start in range one pulse brings the photocurrent within
one code of target at every corner (led_loop), and from starts out of range (40 and 200 uA with the
TIA clipped, 0.2 uA with the DAC at its lowest setting) at most three pulses do (led_range). The
model's TIA at those decisions is within 0.084 step of the extracted front end's (led_tia_decision).
All are model runs with each corner's block simulations, from the CI run recorded in the README.

.. image:: led_loop.png

A synthetic pulse train on the model at tt (``make led-loop`` on the parameters that the CI run's
model_law bench wrote at tt): a PPG at 1 Hz with a 2 % pulsatile part, a perfusion step to 0.5 % at
1 s, 2 Hz from 1.5 s, a 3:1 motion step at 2 s, and 0.3 uA of ambient light. Away from the steps no
pulse misses code 12 by more than one (led_train_miss), and after the motion step the loop takes
one pulse at every corner (led_motion_step, at most 2).

Layout
------

.. image:: core_layout.png

The comparator core, 467.8 um by 116.8 um: fifteen slices and a dummy at each end at a 26.4 um
pitch, the ladder's bars in the lanes between them, and the ladder's own ground return on met4
(``make layout``).

.. image:: frontend_layout.png

The front end, 245.4 um by 133.3 um: Rf and Cf with the summing node at the left edge, the op-amp's
common-centroid input pair and mirror in the middle, Cc and the output stage below, the bias with
its sleep switches, the wake kick and its timer capacitor, and the vbt diode on the right. The bias
lines leave on the right edge at the heights of the core's straps (vbt 12.50, vbn 77.84, vbpc
100.44 and vbp 101.19 um from the bottom), with amp_out, tia_out and the supplies; iin and iref
leave on the left edge and sleep on the bottom edge.

.. image:: flow_layout.png

The logic after the stock OpenROAD flow on sky130hd: 688 cells, 5,831 um2 of cells on an 11,561 um2
die (``make flow``, in the CI run of 4528180 recorded in the README).

The log5 variant
----------------

log5 (cells/boaflash_log.sp) puts the same front end in front of a 32-segment ladder whose taps are
spaced geometrically, and 31 of the same comparator slices compare them against the same 90 mV
reference. Transition n falls at 96 mV x 15^((n - 1)/30) at the ladder input, so each code spans a
factor r = 1.0945 (0.78 dB) of photocurrent and the 5-bit code is linear in log I. An LED DAC that
steps in the same factor lands on target by adding (target - code) to its setting. The logic is the
same boaflash_logic with 31 comparators: trims 155 bits, code 5 bits, calibration in 10 cycles with
cal_done on the 11th edge. Pins are those of the 4-bit variant with code[4:0]; reset wait, clock and
settling rules are the same. The log5 core is a schematic with wire loads estimated from the drawn
4-bit core until it is drawn, so every log5 figure below comes from the extracted front end with
the schematic log5 core.

.. list-table::
   :header-rows: 1

   * - n
     - V_n (mV)
     - photocurrent at 144 kOhm (uA)
     - tap fraction 90 mV / V_n
     - local step (mV)
   * - 1
     - 96.0
     - 0.667
     - 0.9375
     - 9.07
   * - 8
     - 180.6
     - 1.254
     - 0.4984
     - 17.06
   * - 16
     - 371.8
     - 2.582
     - 0.2421
     - 35.12
   * - 24
     - 765.5
     - 5.316
     - 0.1176
     - 72.31
   * - 31
     - 1440
     - 10.0
     - 0.0625
     - 124.29 (code 30's width)

A comparator offset Vos moves its transition by Vos / (Vref (r - 1)) = 0.118 step a millivolt at
every n, so the residual after trim counts the same over the whole range, where the 1/I law counts
it most at transition 1.

The ladder's bars are all 1 um wide; each length holds the kit's head resistance (about 300 ohm a
bar), so the taps meet the law to 0.001 step at every corner (ladder_taps_log). The passives'
corner and temperature move the heads less than the bodies, which the short bars near the bottom
feel most; the tap check puts that under 0.0012 step.

.. list-table:: Transfer (log5_model's block simulations, CI run recorded in the README)
   :header-rows: 1

   * - corner
     - transresistance (kOhm)
     - photocurrent at transition 1 (uA)
     - at transition 31 (uA)
     - TIA time constant (ns)
   * - tt (1.8 V, 27 C)
     - 143.9
     - 0.668
     - 10.01
     - 215
   * - ss_cold (1.7 V, 0 C)
     - 159.9
     - 0.601
     - 9.00
     - 258
   * - ff_hot (1.9 V, 70 C)
     - 127.0
     - 0.757
     - 11.34
     - 182

.. image:: transfer_log5.png

.. image:: transition_error_log5.png

The code against the ladder input, and each transition's error in local steps, from the full
detector outside CI (``make detector-log``: the whole variant on transistors, the whole law at four
samples a code, every corner, doc/log5.rst). Every transition lies inside its quarter-code bracket,
so each reads 0.12 step, 0.13 at transition 31; no sample's code is off the law.

.. list-table:: log5 results (CI run of d678c49 recorded in the README, the logic's rows from the CI run of 4528180; signoff/log5.toml)
   :header-rows: 1
   :widths: 30 14 12 14 30

   * - row
     - limit
     - figure
     - where
     - netlist
   * - function_log
     - at most 1 code
     - 1
     - every corner
     - front end extracted, log5 core schematic
   * - transition_error_log (samples about 1, 8, 16, 24, 31, both ways)
     - at most 0.5 step
     - 0.292
     - ss_cold
     - front end extracted, log5 core schematic
   * - calibration_cycles_log
     - at most 32
     - 11
     - every corner
     - transistors with the logic
   * - power_log
     - at most 0.9 mW
     - 0.458 mW
     - tt
     - front end extracted, log5 core schematic
   * - model_agreement_log
     - at most 0.25 step
     - 0.04
     - every corner
     - model against the front end and log5 core, in photocurrent
   * - ladder_tap_error_log
     - at most 0.05 step
     - 0.0011
     - ss_cold
     - log5 core schematic
   * - bias_settle_log
     - at most 20 us
     - 11.4
     - ss_cold
     - front end extracted, log5 core schematic
   * - trim_bias_at_release_log
     - at most 0.1 mV
     - 0.0011
     - ff_hot
     - front end extracted, log5 core schematic
   * - trim_range_log
     - at least 12 mV
     - 17.1
     - ss_cold
     - model, from the front end and log5 core
   * - model_transition_error_log
     - at most 0.5 step
     - 0.032
     - tt
     - model
   * - logic_bench_log, logic_reset_log, calibration_edge_power_up_log
     - 0
     - 0, 0, 0
     - no corner
     - RTL with the model (Verilator), RTL in Icarus
   * - calibration_cycles_power_up_log, calibration_cycles_power_up_clocked_log
     - at most 32 cycles
     - 11, 11
     - every power-up state; clock from release, clock through reset
     - RTL in Icarus
   * - flow_setup_log, flow_hold_log, flow_violations_log
     - at least 0, 0, 0
     - 46.45 ns, 0.194 ns, 0
     - slow and fast Liberty
     - routed 31-comparator logic, 1,346 cells
   * - standby_log (clock stopped high)
     - at most 0.5 uA
     - 4.52, missed (pending)
     - ff_hot
     - front end extracted, log5 core schematic, with the logic
   * - wake_cycles_log
     - at most 20
     - 19
     - every corner
     - front end extracted, log5 core schematic, with the logic
   * - wake_errors_log
     - 0 decisions
     - 0
     - every corner
     - front end extracted, log5 core schematic, with the logic
   * - vbt_at_ready_log
     - at most 0.5 mV
     - 0.0017
     - ss_cold
     - front end extracted, log5 core schematic, with the logic

transition_error_log is an upper bound at the walk's 0.15-step spacing: at ss_cold the samples
on the law land a fraction of a millivolt under it and take the lower code, so three brackets read
(0, +0.15) step and the figure 0.29 where tt reads 0.15. The full detector above resolves every
transition to within 0.003 step of the law.

Power is 0.458 mW at tt, 1.8 V, 27 C and 1 MS/s over the log5 bench's walk, master current included
(0.418 mW at ss_cold, 0.509 mW at ff_hot): 0.126 mW over the 4-bit variant for 16 more slices.

The TIA offset is the front end's, as in the 4-bit variant, but a local step at transition 1 is
9.07 mV at the ladder input (63.0 nA at 144 kOhm) against 6.86 mV, so the same offset counts 0.76
times as many steps: the 4-bit CI run's mean less and plus three sigma over 20 draws a corner,
-0.160 to +0.173 step, is -0.121 to +0.131 log5 step (tia_offset, extracted front end). The log5
bench's three draws a corner (``make mismatch-log``, on the first drawn front end) put the TIA's
output offset through 1 and 8 uA between -0.75 and +0.21 mV, at most 0.083 step at transition 1.

In sleep the log5 variant reads 0.077 uA of analog standby at tt, 0.0050 uA at ss_cold and
4.52 uA at ff_hot, where the 31 slices' leakage misses the 0.5 uA row as the 4-bit core's does;
ready rises on the 19th edge after sleep falls at every corner, with vbt within 0.0017 mV of its
value and no wrong decision after it (wake_log, extracted front end and log5 core schematic, CI run
recorded in the README). Its logic leaks 7.74 uA at ff_100C_1v95 (``make flow-log``, CI run of
4528180).

The LED loop in the log law aims at code 24 of 31 and moves the DAC's setting (an index of 0 to 92
steps of r, the same 72 dB as the 4-bit DAC) by (24 - code) once a pulse, with the same pulses,
dark intervals and starts as the 4-bit loop. From the model runs with each corner's block
simulations (log5_model in the CI run recorded in the README):

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - led_loop_log, pulses to within one code of 24 from 97 starts in range
     - at most 1
     - 1
     - 1
     - 1
   * - led_range_log, from 40 and 200 uA (clipped, code 31) and 0.2 uA at the DAC's lowest
     - at most 6
     - 6
     - 6
     - 6
   * - led_start_miss_log, codes
     - at most 1
     - 1
     - 1
     - 1
   * - led_train_miss_log, codes
     - at most 1
     - 0
     - 0
     - 1
   * - led_motion_step_log, pulses after the 3:1 step
     - at most 2
     - 1
     - 1
     - 1
   * - led_tia_decision_log, steps
     - at most 0.25
     - 0.026
     - 0.082
     - 0.007

A clipped code 31 can move the setting by only -7 steps of r (a factor of 0.53) a pulse, so 200 uA,
20 times the range's top, takes five pulses to come into range and one more to land: led_range_log
reads its limit, 6, at every corner, with no margin. The 4-bit loop divides by 4 from code 15 and
takes three.
