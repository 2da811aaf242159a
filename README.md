# boaflash

boaflash is the photocurrent level detector that sets the LED drive of a wrist-worn pulse
oximeter, built on transistors in SKY130. A 144 kOhm TIA turns the photocurrent of each LED pulse
into a voltage, a res_high_po ladder divides it, and one comparator a tap compares its tap against
one 90 mV reference. The number of comparators that are high is the code, at 1 MS/s over 0.67 to
10 uA. Each comparator trims its own offset at start-up by a 5-bit successive-approximation search
with a half-unit cell, so the search rounds to the nearest code. Between LED pulses a sleep pin
stops every analog current while the logic keeps the trims, and a ready flag marks the code valid
again 19 clock edges after sleep falls. Two variants share the front end (TIA and bias), the
comparator slice and the logic:

| variant | top | code | law at the ladder input | ladder | comparators | the LED DAC |
|---|---|---|---|---|---|---|
| 4-bit | cells/boaflash.sp | 4 bits, linear in 1/I | transition n at 16 Vref/(16-n), 96 mV to 1.44 V | 16 equal segments | 15 | rescales its setting by (16-n) |
| log5 | cells/boaflash_log.sp | 5 bits, linear in log I | transition n at 96 mV x 15^((n-1)/30), 96 mV to 1.44 V, a factor 1.0945 a code | 32 segments, 20 kOhm at each end and 30 falling geometrically between taps | 31 | steps its setting by (24-code) steps of 1.0945 |

```
                      vref (90 mV)        clk         rst_n   sleep
                          |                |             |       |
 iin ---+---[TIA 144k]----+- tia_out --[ladder]----------+- tap1..tapN   (N = 15 or 31)
        |        |        |                              |
   photodiode  [bias]-- vbp vbpc vbn vbt                 v
     10 pF       |  \                  +--------------------------------+
               iref  sleep            | N slices, one dummy each end:  |
              (10 uA)                 | input switch, PMOS preamp,     |
                                      | trim DAC, StrongARM + SR latch |
                                      +--------------------------------+
                                          | out1..outN       ^ trims (5N), cal
                                          v                  |
                                      +--------------------------------+
                                      | boaflash_logic #(N): N parallel|--> code (4 or 5 bits),
                                      | calibration searches, encoder, |    cal_done, ready
                                      | sleep synchroniser, wake count |
                                      +--------------------------------+
```

The front end and the 4-bit core are drawn and every 4-bit bench simulates their extractions. The
log5 core (cells/core_log.sp) is a schematic with wire loads estimated from the drawn 4-bit core
until it is drawn, and the log5 benches simulate it beside the extracted front end.

The datasheet, with every row's figure and the main curves, is doc/datasheet.rst.

## Blocks

| block | file | what it is |
|---|---|---|
| tia | cells/tia.sp | Two-stage Miller op-amp, PMOS pair (W 300, L 2) on an NMOS mirror (W 20, L 6), output NMOS at the mirror diode's current density (W 40), weak-inversion PMOS load on the output, Rf 144 kOhm res_high_po, Cf 1.3 pF MIM; in sleep the load's gate line goes to vdd |
| bias | cells/bias.sp | Low-voltage cascode mirror from the 10 uA master current to the gate lines vbp, vbpc, vbn and vbt; the vbt leg carries 5 uA into 228 trim units, enough for 31 slices. In sleep a series switch opens the master's diode loop, the mirror line goes to vss, the iref pin is clamped to vdd and the gate lines go to their off rails; a kick of about 5 us after sleep falls brings vbt down to its value |
| frontend | cells/frontend.sp | One tia and one bias, the unit that is drawn, with sleep's complement; the op-amp's output (amp_out) and the feedback network's end (tia_out) are separate pins |
| ladder | cells/ladder.sp | Sixteen 20 kOhm res_high_po segments |
| preamp | cells/preamp.sp | PMOS pair with cascoded 5 uA tail, NMOS diode loads with bleeders |
| trimdac | cells/trimdac.sp | Five binary-weighted PMOS cells of 22 nA units and the half-unit cell, steered into the preamp loads |
| latch | cells/latch.sp | StrongARM with NMOS inputs, inverters and a NOR SR latch |
| slice | cells/slice.sp | One comparator: input switch, preamp, trim DAC, latch |
| core | cells/core.sp | Ladder, 15 slices between two dummies, clock driver |
| ladder_log | cells/ladder_log.sp | log5 ladder: 32 res_high_po bars of w 1 um, 20 kOhm at each end and 30 between taps from 25.9 to 1.89 kOhm, each bar's length holding the kit's head resistance |
| core_log | cells/core_log.sp | log5 core: ladder_log, 31 slices between two dummies, the 4-bit core's clock driver, wire loads scaled from the drawn 4-bit core |
| core layout | layout/core.py | klayout.db script that draws the core: one slice placed 17 times at a 26.4 um pitch, the ladder as 18 bars in the lanes between slices, straps on met3 |
| front end layout | layout/frontend.py | klayout.db script that draws the front end; layout/draw.py holds the drawing primitives that both scripts use |
| top | cells/boaflash.sp | front end and core, amp_out strapped to tia_out, sleep to the front end |
| log5 top | cells/boaflash_log.sp | front end and core_log, amp_out strapped to tia_out, sleep to the front end |
| log5 bench | benches/log5.sp, boaflash/log5.py | The whole log5 variant with its logic on a walk about transitions 1, 8, 16, 24 and 31, up and down; with `--full`, the whole law at four samples a code |
| logic | rtl/*.sv | boaflash_ctrl (one search a comparator, in parallel), boaflash_enc (ones count, registered, 0 until ready), boaflash_logic (reset and sleep synchronisers, the wake count WAKE = 16, ready), each for 15 or 31 comparators (parameter COMPARATORS); boaflash_cosim and boaflash_cosim_log wrap it for d_cosim (benches/logic.inc, benches/logic_log.inc) |
| model | model/boaflash_model.sv | Real-number model of the TIA, ladder and comparators with the top's ports and sleep, for 15 or 31 comparators (parameter COMPARATORS), parameters read from a file that the model bench writes from block simulations and that names its comparator count; its wake is the logic's count, and its standby current is not modelled |
| model testbenches | model/model_tb.sv, model/linearity_tb.sv, model/led_loop_tb.sv | The model's transitions by bisection under the real logic; its codes at 64 samples a code; the LED loop on synthetic pulse trains. Each is built for 15 comparators on the 1/I law and, in build/model/log5, for 31 on the log law |
| model, model_law and log5_model benches | boaflash/model_bench.py (entry), model_stimulus.py, model_blocks.py, model_run.py, model_agreement.py, benches/model_*.sp | Stimulus and includes; block simulations on transistors and the parameter file; the model's runs and law figures; the agreement. model_law runs the model's law, trim range and LED loop, model the extracted front end and core on a photocurrent staircase about the model's transitions; log5_model does both for log5, its staircase about transitions 1, 8, 16, 24 and 31 at the trims that the logic found |
| logic benches | tests/logic/logic_tb.sv, tests/logic/check_tb.sv, tests/logic/reset_tb.sv, tests/logic/power_up_tb.sv | Self-checking benches of the logic around the model (logic_tb, Verilator, a signoff row) and on its own (check_tb, `make logic-check` in CI; reset_tb, Icarus), for 15 or 31 comparators, with sleep raised with the clock running, stopped low and stopped high, short sleep pulses, sleep during calibration and reset released in sleep, code and ready checked on every edge; the power-up test (power_up_tb, Icarus) powers the logic up in each state of its wake count and sleep synchroniser, with the clock starting at reset release and running through reset, and counts the edges to cal_done |
| wake benches | benches/wake.sp, benches/wake_log.sp, boaflash/wake.py | The whole top with its logic in d_cosim: calibration, samples, sleep with the clock running and then stopped high, a wake with the LED lit from the dark, samples about transitions 1 and 15 (31), and on the 4-bit variant a residual staircase about transition 1 |
| flow | flow/ | config.mk, constraint.sdc and run.py for the stock OpenROAD flow on sky130hd, timed at its slow and fast corners, for 15 comparators or 31 (`--comparators 31`) |

After power-up, reset must stay asserted for at least 20 us after the supply and the master current
are valid, the design's minimum wait. With the vbt leg at 5 uA the trim bias line settles within
8.0 us on the 4-bit core (bias_start at ss_cold, extracted front end with the extracted core
as its load, in the CI run below, and within 8.0 us at every crossing of `make crossings`, the
latest at ss_hot) and within 11.4 us on the log5 core's 31 slices (log5 bench at ss_cold,
extracted front end with the log5 core schematic, same run). Calibration then takes 10 clock
cycles, and cal_done and ready rise on the 11th edge after release together with the first code.
Reset clears every flop of the logic, the wake count and the sleep synchroniser among them (the
synchroniser while sleep is low), so that edge holds from any power-up state (the power-up test).
The clock need not run while reset is held: calibration ends on that edge whether the clock runs
through the reset wait or starts at release. Since sleep stops the master current and reset ends a
wake count, a reset held across sleep's fall, or asserted during the wake count, must stay asserted
20 us after sleep falls.

The comparators decide on the falling edge of clk. An LED pulse must be lit at least 1.2 us before
the deciding edge at tt, ss_cold and ff_hot (tia_step, after 2 us of dark, to 0.67 uA: 1.01 us at
tt, extracted front end, in the CI run below; the wake bench, whose first decisions after a wake
are lit 1.2 us before, reads no wrong code at the three corners). At the ss_hot crossing, from a
long dark and at the first decisions after a wake, 1.2 us fails: the output is still more than a
quarter step high.

Between LED pulses, sleep high stops the analog currents: the bias opens its master's diode loop,
clamps the iref pin to vdd and drives its gate lines to their off rails, and the TIA's load line
goes to vdd; the logic holds the trims, the code falls to 0 and ready goes low at once. The clock
may stop while sleep is high and should stop high, which leaves the latches in precharge. When
sleep falls, a kick of about 5 us inside the bias brings vbt back, and the logic counts two
synchroniser edges and WAKE = 16 cycles before any search resumes and before ready rises, on the
19th rising edge after the fall. The datasheet's section "Sleep" gives the timing diagram, the
standby and wake figures per corner and the average power against pulse rate.

## Layout

![core layout](doc/core_layout.png)

The core is 467.8 um by 116.8 um (54,600 um2). Each slice holds, from the bottom, the six trim
steering cells, the trim DAC's 6 by 6 unit array with each bit's units spread about the centre,
the two output capacitors over it, the preamp inside a p-tap guard ring (the input pair as two rows
of 4 + 4 fingers, mirrored between rows, with shorted dummy fingers at the ends), and the latch row.
The ladder's bars stand in the 2.4 um lanes at the slice boundaries, joined in a serpentine so that
tap n lies across slice n. The shared lines run on met3 over the live slices only, and the dummy
slices are tied locally as core.sp ties them. The ladder's bottom bar returns to vss on its own
1 um met4 line to the foot of the vss spine, where vss enters the core, so the preamps' return
current does not lift it (doc/ground_return.rst).

![front end layout](doc/frontend_layout.png)

The front end is 245.4 um by 133.3 um (32,700 um2). The feedback network and the summing node sit
at the left edge: Rf as four equal res_high_po bars with a dummy bar each side, and Cf as a MIM
with its bottom plate on tia_out. The summing node runs on met4 under Cf to the input pair, away
from the output stage and from the core's clock. The op-amp fills the middle: the input pair as two
rows of fifteen fingers a side in ABBA order with the rows swapped, so both devices share one
centroid, with dummy fingers at the ends and well taps in two breaks; the mirror load as two rows
in AB and BA order with dummies; then the output stage, with Cc as a MIM whose bottom plate is on
amp_out. The op-amp's non-inverting input returns to vss on its own line from the corner where vss
enters. The bias with its sleep switches, the wake kick and the kick timer's 2 pF MIM, and the vbt
diode (228 fingers of the core's 2 um by 10 um trim unit, in two groups with taps between them)
take the right half. The bias lines leave on the right edge, which faces the core, at the heights
of the core's straps (vbt 12.50, vbn 77.84, vbpc 100.44 and vbp 101.19 um from the bottom), so
the macro can join the two cells with straight straps; amp_out, tia_out and the supplies leave on
the same edge, iin and iref on the left edge, and sleep on the bottom edge. Every port is labelled
on met4, sleep on met3.

`make layout` writes build/layout/core.gds and build/layout/frontend.gds; GDS is never committed,
and `layout/layout_png.py` makes the pictures. The drawing primitives (cuts, MOSFET rows, tap
strips, resistor bars, MIM) are in layout/draw.py, which both scripts import.

Every bench simulates the two extractions (Magic, capacitance only, through `signoff extract`),
reduced by `boaflash.reduce`: parallel fingers merged into one device with nf, shorted dummies
dropped, capacitors summed by pair of nets, and couplings under 0.1 fF moved to ground on both
sides unless their mirror in the slice reaches 0.1 fF. That leaves 1,264 of the core's 2,077
MOSFETs and 3,227 of its 6,442 capacitors (8.9 pF of wiring), and 48 of the front end's 430
MOSFETs and 183 of its 246 capacitors (2.5 pF), and it halves the CPU time of both extractions as
Magic writes them. The core's own benches (core_ramp, recovery and ladder_taps in
signoff/core.toml) keep the bias schematic beside the extracted core as a fixture, because the
core is the only cell of that configuration.

## Results

Every figure in the tables below was made by one CI run, `bash .ci/run` on a clean clone of d678c49
with an empty HOME, which runs `signoff run` on signoff/core.toml, signoff/frontend.toml,
signoff/boaflash.toml and signoff/log5.toml, but for the logic's rows: those of the logic benches,
the power-up test and the flow come from the CI run of 4528180, which added the reset of the wake
count and the sleep synchroniser. That run gave every other figure of these tables again (its
values.csv and printed figures compared with them row by row) and the same verdicts. core and
frontend ended SIGNOFF PASS; boaflash and log5 ended SIGNOFF OPEN, because one row of each fails and
stands in signoff/pending: the analog standby current at ff_hot (`standby`, `standby_log`), which is
the core's off-state leakage (the datasheet's section "Sleep"). signoff/pending, which CI prints
first, holds six rows: those two, the core's clock driver that holds the latches in evaluate when
the clock stops low (standby-clock-low), the log5 core, which is not drawn yet, the log5
configuration's CI time, over its budget (below), and the macro, whose locked row has no
configuration because the top is not drawn as one block. The netlist column says what was simulated.
Rows marked "mismatch" give the worst over the run's seeded mismatch samples at each corner (two for
the detector, three for offset and tia_dc), and tia_offset_steps the mean less and plus three sigma
of 20; the other rows are nominal. The locked rows are in signoff/boaflash.limits.toml,
signoff/core.limits.toml, signoff/frontend.limits.toml and signoff/log5.limits.toml, and the
project's own rows in signoff/boaflash.toml, signoff/core.toml and signoff/log5.toml.

### The 4-bit variant

Every bench of signoff/boaflash.toml and signoff/frontend.toml simulates the reduced extractions of
the front end and the core, and the core's own benches keep the bias schematic as a fixture. The
wake bench runs the whole top with the logic in d_cosim.

| row | limit | tt | ss_cold | ff_hot | netlist | bench |
|---|---|---|---|---|---|---|
| function_typical, function (codes off the law) | at most 1 | 1 | 1 | 1 | front end and core extracted | detector |
| transition_error (steps, mismatch) | at most 0.5 | 0.1796 | 0.1782 | 0.1798 | front end and core extracted | detector |
| transition_error_core (steps) | at most 0.5 | 0.1759 | 0.174 | 0.1743 | core extracted, bias schematic | core_ramp |
| calibration_cycles | at most 32 | 11 | 11 | 11 | front end and core extracted | detector |
| power (mW) | at most 0.9 at tt | 0.3322 |  |  | front end and core extracted | detector |
| residual_offset (mV, mismatch) | at most 2 | 0.6 | 0.6 | 0.8999 | front end and core extracted | offset |
| untrimmed_offset (mV, mismatch, reported) | none | 6 | 6 | 6 | front end and core extracted | offset |
| tia_phase_margin (deg) | at least 50 | 73.09 | 75.66 | 64.52 | front end extracted, core extracted as load | tia_loop |
| tia_phase_margin_frontend (deg) | at least 50 | 73.09 | 75.66 | 64.52 | front end extracted, core extracted as load (frontend.toml) | tia_loop |
| tia_phase_margin_reserve (deg) | at least 60 | 73.09 | 75.66 | 64.52 | front end extracted, core extracted as load | tia_loop |
| tia_settling (mV) | at most 3 | 0.001 | 0.063 | 0 | front end extracted, core extracted as load | tia_step |
| tia_swing (V, at 1.7 V) | at least 1.55 | 1.681 | 1.683 | 1.678 | front end extracted | tia_dc |
| tia_swing_reserve (V, at the corner's supply) | at least 1.60 | 1.78 | 1.683 | 1.875 | front end extracted | tia_dc |
| tia_offset (nA, mismatch, largest, reported) | none | 4.274 | 3.875 | 4.989 | front end extracted | tia_dc |
| tia_offset_steps (steps at transition 1, mean less and plus 3 sigma of 20 draws) | -0.25 to 0.25 | -0.1595, 0.1719 | -0.1579, 0.1721 | -0.1586, 0.1728 | front end extracted | tia_offset |
| tia_noise (mV rms, stretch) | at most 0.5 | 0.1276 | 0.118 | 0.1386 | front end extracted | tia_noise |
| tia_noise_density (nV/sqrt(Hz) at 19.95 kHz) | at least 40 | 59.1 | 58.45 | 60.64 | front end extracted, core extracted as load | tia_noise |
| tia_noise_10mhz (mV rms, 100 Hz to 10 MHz, reported) | none | 0.4401 | 0.3716 | 0.5428 | front end extracted, core extracted as load | tia_noise |
| tia_settle_before_edge (ns, reported; after 2 us of dark, to 0.67 uA and to 10 uA) | none | 1009 | 1089 | 951.5 | front end extracted, core extracted as load | tia_step |
| trim_sign_low, trim_sign_high (codes) | 7 to 13 | 9 | 11 | 9 | front end and core extracted | trim_sign |
| preamp_saturation (mV) | at least 150 | 314.9 | 345.8 | 259.9 | front end and core extracted | preamp_op |
| preamp_saturation_slow_hot (mV, ss at 1.7 V and 70 C) | at least 150 |  | 238.1 |  | front end and core extracted | preamp_op |
| bias_settle (us) | at most 20 | 7.015 | 7.997 | 6.258 | front end extracted, core extracted as load | bias_start |
| trim_bias_at_release (mV) | at most 0.1 | 0.008196 | 0.008343 | 0.008642 | front end and core extracted | detector |
| trim_bias_at_release_core (mV) | at most 0.1 | 3.7e-05 | 1.5e-05 | 7.7e-05 | core extracted, bias schematic | core_ramp |
| recovery_errors (wrong decisions) | 0 | 0 | 0 | 0 | core extracted, bias schematic | recovery |
| ladder_tap_error (steps) | at most 0.01 | 1.0e-05 | 1.0e-05 | 1.0e-05 | core extracted | ladder_taps |
| logic_reset (unknown outputs) | 0 | 0 |  |  | RTL in Icarus | logic |
| logic_bench (failures) | 0 | 0 |  |  | RTL with the model, Verilator | logic |
| calibration_cycles_power_up, calibration_cycles_power_up_clocked (edges from release to cal_done, worst power-up state; clock from release, clock through reset) | at most 32 | 11, 11 |  |  | RTL in Icarus | logic |
| calibration_edge_power_up (power-ups with cal_done off the 11th edge or ready apart) | 0 | 0 |  |  | RTL in Icarus | logic |
| model_agreement (steps) | at most 0.25 | 0.04 | 0.04 | 0.04 | model against the extracted front end and core, in photocurrent | model |
| model_transition_error (steps) | at most 0.5 | 0.07 | 0.07 | 0.07 | model | model_law |
| trim_range (mV each way) | at least 12 | 16.09 | 14.74 | 18.01 | model, from the extracted front end and core | model_law |
| led_loop (pulses) | at most 1 | 1 | 1 | 1 | model | model_law |
| led_range (pulses) | at most 4 | 3 | 3 | 3 | model | model_law |
| led_start_miss (codes) | at most 1 | 1 | 1 | 1 | model | model_law |
| led_train_miss (codes) | at most 1 | 0 | 0 | 1 | model | model_law |
| led_motion_step (pulses) | at most 2 | 1 | 1 | 1 | model | model_law |
| led_tia_decision (steps) | at most 0.25 | 0.0278 | 0.0922 | 0.0078 | model against the extracted front end | model_law |
| flow_setup, flow_hold (ns, worst of slow and fast) | at least 0 | 46.57, 0.200 |  |  | routed logic, 5 % derate | flow |
| flow_violations | 0 | 0 | | | routed logic | flow |
| standby (uA, clock stopped high) | at most 0.5 | 0.03108 | 0.002978 | 3.253 (pending) | front end and core extracted, logic in d_cosim | wake |
| standby_running_ua (uA, clock running, printed) | none | 3.310 | 0.8849 | 35.03 | front end and core extracted, logic in d_cosim | wake |
| wake_cycles (sleep falling to the first valid code) | at most 20 | 19 | 19 | 19 | front end and core extracted, logic in d_cosim | wake |
| wake_errors (wrong decisions with ready high) | 0 | 0 | 0 | 0 | front end and core extracted, logic in d_cosim | wake |
| vbt_at_ready (mV) | at most 0.5 | 0.025 | 0.0217 | 0.0365 | front end and core extracted, logic in d_cosim | wake |
| residual_offset_wake (mV) | at most 2 | 0.7737 | 0.7369 | 0.7206 | front end and core extracted, logic in d_cosim | wake |
| leakage_ff_100c_1v95_ua (uA, logic, printed) | none | 3.984 |  |  | routed logic, ff_100C_1v95 Liberty (0.0024 at ff_n40C_1v95) | flow |

The same run passed the core's and the front end's DRC (KLayout and Magic), LVS and extraction,
the front end with its sleep switches, and caught every planted fault on the extracted netlists:
the core layout's long_bottom_bar (ladder_tap_error 0.018 step against 0.01), the front end's
output load drawn and typed 36 um wide (tia_swing 1.08 to 1.41 V against 1.55), the vbt reference
drawn and typed at twice its length (trim_range 9.0 to 10.4 mV against 12, on the short model_law
bench), the search keeping a bit on the wrong comparator level (logic_bench, 788 failures)
and the wake count cut to one cycle (vbt_at_ready 185 to 216 mV against 0.5 at every corner, on the
wake bench); the run of 4528180 caught these again with the same figures, and the wake count and
sleep synchroniser without their reset (calibration_cycles_power_up, 42 edges against 32).

The logic bench's sleep cases (`make logic-check`, in CI, and logic_tb under the logic row) all
pass for 15 and 31 comparators: sleep raised with the clock running, stopped low and stopped high,
pulses of 0.2 and 1.3 cycles, sleep at four points of calibration and reset released in sleep,
with ready rising 18.010 to 18.999 cycles after sleep falls (edge 19) in every case and code and
ready checked on every edge.

Outside CI, `make crossings` was rerun on the redrawn front end and the drawn core
(doc/crossings.rst, its table from that run): every row holds at the eight crossings, among them the
own tia_phase_margin_reserve at 61.5 deg at ss_hot, where the first drawn front end read 59.1.
tia_step's settling, after 2 us of dark to 0.67 uA and to 10 uA, reads 1.12 us at ss_hot. That
current lands above transition 1 at ss_hot, whose resistors are high, and from a long dark to that
corner's own transition-1 photocurrent 1.2 us fails, so the 1.2 us rule is stated for tt, ss_cold
and ff_hot (the datasheet's section "Operation"). The offset bench's 20 draws a corner
(doc/mismatch.rst), the ladder's ground drop (doc/ground_return.rst), the 4-bit model's sweeps
(doc/model_sweeps.rst) and the log5 records (doc/log5.rst) were made before the front end was
redrawn for sleep and have not been rerun; the TIA's 20 draws a corner are now the CI row
tia_offset_steps.

### The log5 variant

signoff/log5.toml simulates the extracted front end (reduced, as above) with the log5 core as a
schematic, cells/core_log.sp with wire loads scaled from the drawn 4-bit core; signoff labels these
rows "schematic". The log5 bench drives the whole variant with its logic in d_cosim through 25
samples about transitions 1, 8, 16, 24 and 31, up and down, so its transition error is an upper
bound at the walk's 0.15-step spacing (doc/log5.rst). Every row is nominal.

| row | limit | tt | ss_cold | ff_hot | netlist | bench |
|---|---|---|---|---|---|---|
| function_log (codes off the law) | at most 1 | 1 | 1 | 1 | front end extracted, log5 core schematic | log5 |
| transition_error_log (steps) | at most 0.5 | 0.1497 | 0.2922 | 0.15 | front end extracted, log5 core schematic | log5 |
| calibration_cycles_log | at most 32 | 11 | 11 | 11 | front end extracted, log5 core schematic | log5 |
| power_log (mW) | at most 0.9 at tt | 0.4581 |  |  | front end extracted, log5 core schematic | log5 |
| bias_settle_log (us, 31 slices on vbt) | at most 20 | 10.48 | 11.35 | 9.933 | front end extracted, log5 core schematic | log5 |
| trim_bias_at_release_log (mV) | at most 0.1 | 0.000967 | 0.000915 | 0.001059 | front end extracted, log5 core schematic | log5 |
| ladder_tap_error_log (steps) | at most 0.05 | 0.00029 | 0.00112 | 0.00054 | log5 core schematic | ladder_taps_log |
| model_agreement_log (steps) | at most 0.25 | 0.04 | 0.04 | 0.04 | model against the extracted front end and log5 core schematic, in photocurrent | log5_model |
| model_transition_error_log (steps) | at most 0.5 | 0.0318 | 0.0314 | 0.0316 | model | log5_model |
| trim_range_log (mV each way) | at least 12 | 18.57 | 17.11 | 20.59 | model, from the extracted front end and log5 core schematic | log5_model |
| led_loop_log (pulses) | at most 1 | 1 | 1 | 1 | model | log5_model |
| led_range_log (pulses) | at most 6 | 6 | 6 | 6 | model | log5_model |
| led_start_miss_log (codes) | at most 1 | 1 | 1 | 1 | model | log5_model |
| led_train_miss_log (codes) | at most 1 | 0 | 0 | 1 | model | log5_model |
| led_motion_step_log (pulses) | at most 2 | 1 | 1 | 1 | model | log5_model |
| led_tia_decision_log (steps) | at most 0.25 | 0.0199 | 0.0958 | 0.0072 | model against the extracted front end | log5_model |
| logic_reset_log (unknown outputs) | 0 | 0 |  |  | 31-comparator RTL in Icarus | logic_log |
| logic_bench_log (failures) | 0 | 0 |  |  | 31-comparator RTL with the model, Verilator | logic_log |
| calibration_cycles_power_up_log, calibration_cycles_power_up_clocked_log (edges, as for the 4-bit variant) | at most 32 | 11, 11 |  |  | 31-comparator RTL in Icarus | logic_log |
| calibration_edge_power_up_log (power-ups) | 0 | 0 |  |  | 31-comparator RTL in Icarus | logic_log |
| flow_setup_log, flow_hold_log (ns, worst of slow and fast) | at least 0 | 46.45, 0.194 | | | routed 31-comparator logic (1,346 cells), 5 % derate | flow_log |
| flow_violations_log | 0 | 0 | | | routed 31-comparator logic | flow_log |
| standby_log (uA, clock stopped high) | at most 0.5 | 0.0772 | 0.00496 | 4.524 (pending) | front end extracted, log5 core schematic, logic in d_cosim | wake_log |
| wake_cycles_log | at most 20 | 19 | 19 | 19 | front end extracted, log5 core schematic, logic in d_cosim | wake_log |
| wake_errors_log | 0 | 0 | 0 | 0 | front end extracted, log5 core schematic, logic in d_cosim | wake_log |
| vbt_at_ready_log (mV) | at most 0.5 | 0.0016 | 0.0017 | 0.0011 | front end extracted, log5 core schematic, logic in d_cosim | wake_log |
| leakage_ff_100c_1v95_ua (uA, 31-comparator logic, printed) | none | 7.743 | | | routed logic, ff_100C_1v95 Liberty (0.0050 at ff_n40C_1v95) | flow_log |

The same run caught the variant's planted fault, the ladder's bars computed with r = 15^(1/31):
ladder_tap_error_log 0.969 to 0.970 step at every corner against 0.05. bias_settle_log reads 11.4 us
at ss_cold where it read 13.7 before the front end was redrawn for sleep, and the 4-bit bias_settle
8.0 us where it read 6.1: the wake kick, which also fires at power-up, is the change in the vbt
leg, and no run separated its part. led_range_log meets its
limit of 6 pulses with nothing to spare: a clipped code 31 steps the DAC by r^-7, so a start at
200 uA takes five pulses to come into range and one to land.

Outside CI (doc/log5.rst, the first drawn front end extracted and the log5 core schematic, not
rerun on the redrawn front end): the full detector at four
samples a code (`make detector-log`) reads code error 0 and transition error 0.131, 0.134 and 0.131
step at tt, ss_cold and ff_hot; three mismatch draws a corner (`make mismatch-log`) read at most
0.296 step and 1 code; the fault on transistors reads transition_error_log 5.25 to 5.30 step; the
ladder's tap check at the eight crossings (`make crossings-log`) reads at most 0.0163 step; and the
model's sweeps over 20 draws a corner (doc/model_sweeps.rst) read at most 0.158 step.

### CPU time

CPU-minutes per bench of the same CI run, from ngspice's `rusage` in each run's log (the model
benches add up their own ngspice runs). The flow took 3 to 4 CPU-minutes in runs of `signoff sim`
here and the logic bench under a minute; neither prints its CPU time.

| configuration | bench | runs | CPU-minutes | per run |
|---|---|---|---|---|
| boaflash | detector | 9 | 43.2 | 3.9 to 5.5 |
| boaflash | model | 3 | 35.1 | 11.4 to 12.0 |
| boaflash | offset | 9 | 28.1 | 2.8 to 3.3 |
| core | core_ramp | 3 | 13.2 | 4.1 to 4.9 |
| boaflash | tia_offset | 60 | 11.8 | 0.1 to 0.3 |
| boaflash | model_law | 3 | 11.8 | 3.6 to 4.2 |
| boaflash | tia_dc | 15 | 9.8 | 0.5 to 0.8 |
| boaflash | wake | 3 | 6.8 | 2.0 to 2.5 |
| boaflash | tia_step | 3 | 4.3 | 1.2 to 1.7 |
| core | recovery | 3 | 3.8 | 1.2 to 1.3 |
| boaflash | bias_start | 3 | 3.4 | 1.0 to 1.2 |
| boaflash | trim_sign | 3 | 3.1 | 1.0 to 1.1 |
| boaflash, frontend | tia_loop | 6 | 3.4 | 0.4 to 0.7 |
| boaflash, core | tia_noise, preamp_op, ladder_taps | 10 | 1.8 | under 0.6 |
| | 4-bit spec groups | 133 | 179.6 | |
| core, boaflash | faults (five, every corner) | | 18.3 | |
| log5 | log5_model | 3 | 19.7 | 6.4 to 6.8 |
| log5 | wake_log | 3 | 10.5 | 3.2 to 3.7 |
| log5 | log5 | 3 | 9.2 | 3.0 to 3.2 |
| log5 | ladder_taps_log | 3 | 0.6 | 0.2 |
| log5 | fault (ladder_taps_log, every corner) | 3 | 0.6 | 0.2 |

The decks that hold the logic in d_cosim set `xtrtol=7`, which takes the truncation tolerance back
from the 1 that ngspice sets for XSPICE devices to the kit's usual 7; that halves the detector's
time points (design notes). The model bench's two decks with the logic keep 1, because at 7 the
transistors' search flips calibration ties that the model's agreement reads: model, model_law,
log5_model and the model-moving fault take about 33 CPU-minutes more for it than in the first CI
run of this change (of 1b408fe, 222 CPU-minutes in all, where model_agreement read 0.25 step at tt
and log5_model stopped at ff_hot). The faults' figure counts the ngspice runs of each fault's patched
copy; the model-moving fault reruns model_law (3.2 to 3.3 CPU-minutes a corner) instead of the
whole model bench, and the wake count's fault reruns the wake bench (2.1 to 2.3).

The offset bench's fine staircase ends at 2.1 mV, just past the specification's 2 mV residual, and
calibration is given 12 cycles rather than 16, which cut its run from 114 to 92 clock cycles; a
comparator left beyond 2.1 mV has no bracket and fails the run, the verdict its row would give.

The whole CI run took 49.0 minutes of wall time (49:02, the installs included) and 270 CPU-minutes
(15,911 s user and 297 s system time of every process it started, from `/usr/bin/time`): the core's
configuration first (spec group 312 s, fault 30 s), the front end's (spec group 73 s), the 4-bit
detector's (spec group 1,401 s, faults 398 s), then log5's (spec group 462 s, fault 23 s). The wall
time is inside the 70 minutes of this change's budget and CI's 120-minute limit on this machine,
which has 8 cores. The CPU time is 8 % over the 250 CPU-minutes aimed at, for the model bench's
accuracy above, where the run of 94e661e took 349 without the wake benches and the 20-draw TIA
offset. The log5 configuration took 8.1 minutes of wall time and about 41 CPU-minutes of ngspice,
against its budget of 10 minutes and 30 CPU-minutes; the miss stands in signoff/pending.

The CI run of 4528180 took 64.1 minutes of wall time and 323 CPU-minutes (19,073 s user and 334 s
system), with spec groups of 471 s (core), 78 s (front end), 1,633 s (4-bit detector, faults
660 s) and 529 s (log5, fault 28 s). Its decks are those of d678c49, and the ngspice runs
themselves took longer: the detector's nine 57.0 CPU-minutes against 43.2, the offset bench's 37.2
against 28.1 and core_ramp's 21.0 against 13.2, while the wake bench's took 6.8 in both. The new
fault's copy took 44 s beside the other faults. The CPU is 29 % over the 250 CPU-minutes aimed at.
The last CI run, of b816975, which changes only documents and a row's description after it, took
66.8 minutes of wall time and 344 CPU-minutes (20,316 s user and 302 s system) with the same
verdicts: core and frontend SIGNOFF PASS, boaflash and log5 SIGNOFF OPEN on their standby rows
alone.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, and runs its whole
check in CI. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending. It also needs ngspice with d_cosim and vlnggen, Verilator, Icarus
Verilog, Yosys, Magic and Netgen (which signoff runs for DRC, LVS and extraction),
KLayout, the SKY130 PDK under $PDK_ROOT, the OpenROAD flow scripts under $FLOW_HOME, and Python 3
with numpy, pytest and the klayout module (matplotlib for the datasheet's plots).

## Commands

Each command installs what it uses first.

| command | what it does |
|---|---|
| `bash .ci/run` | the tests: pytest, the logic's own bench, then `signoff run` whole on signoff/core.toml, signoff/frontend.toml, signoff/boaflash.toml and signoff/log5.toml (`make test`) |
| `bash .ci/run detector` | the main job: the detector at tt, printing the 15 transitions against the law and every sample's code |
| `make layout` | the core's and the front end's GDS and the reduced extractions that the benches simulate |
| `make vss-drop` | outside CI: the ladder's ground drop on a resistance extraction of the core (doc/ground_return.rst) |
| `make crossings` | outside CI: each block's short benches at the crossings of the specification's ranges (doc/crossings.rst) |
| `make crossings-log` | outside CI: the log5 ladder's tap check at the same crossings (doc/log5.rst) |
| `make mismatch` | outside CI: the offset bench and tia_dc with 20 fixed-seed mismatch samples a corner (doc/mismatch.rst) |
| `make detector-log` | outside CI: the whole log5 variant on the whole law at four samples a code, at every corner (records/log5.toml, doc/log5.rst) |
| `make mismatch-log` | outside CI: the log5 bench on three fixed-seed mismatch draws a corner (doc/log5.rst) |
| `make model` | the model and model_law benches at the three corners, printing every table |
| `make model-log` | outside CI: the log5_model bench at the three corners with its staircase about every transition (MODEL_LOG_TRANSITIONS) |
| `make led-loop` | the LED loop on the model, from the parameters of the model bench's run at tt (LED_PARAMS) |
| `make led-loop-log` | the log5 LED loop on the model, by default on the ideal 31-comparator case (LED_LOG_PARAMS) |
| `make model-sweeps` | outside CI: full linearity on the model over 20 mismatch draws a corner, for the 4-bit detector and log5 (SWEEPS_VARIANTS; doc/model_sweeps.rst) |
| `make flow` | the logic through the stock OpenROAD flow, with its slacks and route violations |
| `make flow-log` | the same for the 31-comparator logic, in build/flow_log |
| `make logic` | the logic bench around the model, the reset test and the power-up test |
| `make logic-log` | the same for 31 comparators on the log law |
| `make plots` | the datasheet's plots from a `make test` run and `make led-loop` |
| `make plots-log` | the log5 plots from `make detector-log` |
| `make plots-sleep` | the sleep timing diagram and the average power against pulse rate from the wake runs of a `make test` run (PLOT_RUN) |

`make detector` and `make test` do the same on a machine that is already set up.
