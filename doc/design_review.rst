Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner with kit values. A second reading of the plan and the specification added C1. Each
line gives the failing case, its severity, what the design does about it, and the test or run that
now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - A staircase written through the nominal 144 kOhm misses the law at the resistor corners:
       at ss_cold (162 kOhm) the first sample lands above transitions 1 and 2, at ff_hot (126 kOhm)
       the last one stays below transition 15, and the finder fails or drops a comparator.
     - high
     - The detector deck measures the TIA's transresistance and offset at 1 and 8 uA at its corner
       and writes the staircase through them, so the ladder input runs from 90.4 mV to 1.536 V
       at every corner. The finder fails when the ramp does not span a transition.
     - detector at ss_cold and ff_hot finds all 15 transitions; finder test
       ``test_ramp_short_of_a_transition_fails``
   * - F2
     - 10 uA into 162 kOhm needs 1.62 V at ss_cold on 1.7 V; a current-source load sized for less
       falls into triode and the loop gain collapses just where swing and settling are judged.
     - high
     - Single PMOS load on the second stage, no cascode, sized for loop gain at 1.62 V out.
     - tia_dc prints ``sum_error_mv`` at 10 uA and ``out_max_v`` at 1.7 V at every corner
   * - F3
     - At ff_hot Rf and Cf are both low, the feedback zero moves down and the margin falls under
       50 degrees with a 10 MHz second pole.
     - high
     - Second pole placed for the ff_hot case, with the input pair's capacitance counted.
     - tia_loop at ff_hot at 0.67 and 10 uA
   * - F4
     - A search that keeps a bit on cmp = 1 truncates, so every residual has one sign and reaches a
       whole LSB; the unit current was also set from a weak-inversion gm that the kit does not give,
       and the trim's sign was not pinned.
     - medium
     - A half-unit cell, steered by its own input, lowers the threshold by half an LSB during the
       search, so the search rounds. Iu is set from the simulated gm.
     - offset prints ``residual_signed_mv``; trim_sign plants +5 and -5 mV and holds the code
       difference to 7 to 13 (rows ``trim_sign_low`` and ``trim_sign_high``)
   * - F5
     - Plain diode loads give a preamp gain of 2.3 to 4, so the latch's offset and noise referred to
       the input grow, and the drains leave the pair too little Vsd at ff_hot.
     - medium
     - NMOS bleeders beside the diode loads carry two thirds of the branch current.
     - offset's untrimmed figure at every corner; preamp_op holds the pair saturated (row
       ``preamp_saturation``)
   * - F6
     - The TIA offset read at 0 uA is clamped by the rail whenever it is negative.
     - medium
     - The offset is the intercept of the output against photocurrent between 0.67 and 1.34 uA,
       divided by the fitted slope.
     - tia_dc with three mismatch samples prints ``offset_na`` with its sign
   * - F7
     - With eight samples per code a bracket midpoint is quantised to 1/8 code, so a true error of
       0.52 step can print 0.467.
     - medium
     - The figure is the midpoint's error plus half the bracket.
     - finder tests ``test_small_shift_does_not_read_zero`` and
       ``test_shift_over_half_step_reads_over_half_step``
   * - F8
     - The detector holds about 950 transistors; fine steps through every latch event take it far
       past 8 CPU minutes.
     - medium
     - Maximum step with breakpoints at the clock edges, only the needed nodes saved, the count of
       time points printed.
     - detector prints ``time_points``; its CPU time and the CI time are in the README
   * - C1
     - Calibration released soon after power-up runs while the trim bias line (about 50 pF of unit
       gates) is still moving, and every code lands at an end of the range.
     - high
     - Reset is released only after a minimum wait from valid supply and master current, taken
       from the bias's start-up at each corner with margin.
     - bias_start holds vbt's settling under the 20 us wait (row ``bias_settle``); the detector
       powers up from zero, waits 20 us, calibrates, holds vbt at release within 0.1 mV of its
       final value (row ``trim_bias_at_release``) and is held to the law

Review at the first landing
---------------------------

The first landing (the whole detector on transistors, schematic) was read cell by cell and bench by
bench, its CI run was repeated on a clean clone, and the detector's waveforms at tt were plotted.
The plans of the drawn core and of the model were then read for faults between their parts. R5 to
R9 come from that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - CI took 36 minutes on a clean clone (272 CPU minutes); each detector run took 14 to 16 minutes
       with eight simulations sharing the cores, against its own 20-minute limit, and extraction
       adds devices and capacitors, so runs would time out.
     - high
     - The extracted detector, offset bench and core_ramp were timed at ss_cold before the layout
       key landed (499, 405 and 528 CPU seconds with three other simulations running). The
       largest cost was the extraction itself, 2.4 times the schematic's: boaflash.reduce merges
       parallel fingers and grounds couplings under 0.1 fF, which took the detector from 821 to
       499 s. Each bench's ``minutes`` allows for eight simulations sharing the cores (about 2.5
       times a run alone): detector and core_ramp 50, offset 40, recovery 15, ladder_taps 5.
     - README: CPU minutes per bench and the CI time of the final run
   * - R2
     - Two or three mismatch draws a corner (45 comparators) cannot show the tail of the residual
       offset against 2 mV.
     - medium
     - ``make mismatch``: the offset bench and tia_dc with 20 fixed-seed samples at each corner,
       outside CI.
     - doc/mismatch.rst, every sample and miss
   * - R3
     - Every threshold was taken from below, one eighth of a step after the last sample; a preamp
       that remembers overdrive passes every CI row and fails in use.
     - medium
     - core_ramp walks the law down at eight samples a code, so CI takes each transition from both
       sides; recovery decides a quarter step from the law right after 0 V and right after the top
       of the range, at transitions 1, 8 and 15.
     - rows ``transition_error_core`` and ``recovery_errors`` (core configuration)
   * - R4
     - ``code`` reads 15 for several cycles before ``cal_done`` rises; an LED loop reading it would
       act on it.
     - low
     - The encoder takes ``cal_done`` and holds ``code`` at 0 until it rises; a reset mid-run
       starts a new calibration.
     - the logic bench (row ``logic_bench``) checks code on every edge of calibration and after a
       reset mid-run
   * - R5
     - A bias cell listed without a layout in the core's configuration of kind analog fails its
       rows for ever.
     - high
     - core is the only cell of signoff/core.toml; core_ramp, recovery and ladder_taps include the
       bias schematic and the logic themselves.
     - ``signoff run signoff/core.toml`` in CI
   * - R6
     - Dummy slices drawn as copies of the live slice, with the straps running through them, are
       wired unlike core.sp and fail LVS.
     - high
     - The shared lines run over the live slices only, and the dummies' pins are tied locally as
       core.sp ties them (inputs, clock and trims to vss, vbp, vbpc and vbt to vdd, output open).
     - the core's LVS (1316 devices and 102 ports match)
   * - R7
     - A layout fault caught only by a long ramp reruns that ramp at every corner.
     - medium
     - The fault (the bottom ladder bar drawn 0.6 um long, inside LVS's 1 % tolerance) is caught by
       ``ladder_tap_error``, an operating point of the extracted core that takes seconds.
     - fault ``long_bottom_bar`` (core configuration)
   * - R8
     - Model and transistor transitions both found at eight samples a code cannot resolve 0.25
       step: the bracket at transition 15 is a quarter step, so a perfect model fails an upper
       bound, or a 0.4-step error passes a midpoint difference.
     - high
     - The model's transitions are found by bisection to 1e-5 step. The transistors' ramp puts
       samples at -0.15, -0.04, +0.04 and +0.15 local step from each of the model's transitions,
       so a perfect model reads 0.04 step, an upper bound.
     - row ``model_agreement`` on the model bench (0.041 step at each corner)
   * - R9
     - Once the core is simulated from its extraction, a slip planted in a core cell's .sp changes
       nothing simulated; and a slip that the block simulations carry into the model moves the
       transistors too, so agreement cannot catch it.
     - high
     - Circuit slips are planted in the tia and bias schematics. The one that moves the model
       (the vbt mirror's reference at twice its length) cuts the trim steps that the model takes
       from the block simulations to about 60 %, and is caught by the model's own row
       ``trim_range`` (9.6 mV at tt against 12).
     - faults ``bias_long_trim_reference`` (trim_range) and ``tia_narrow_output_load``
       (tia_swing)

Review at the full landing
--------------------------

The whole specification stood at this landing. Its CI run was repeated on a clean clone, and the
drawn core with the chain that simulates it, then the model, its bench, the logic, the flow, the
LED loop and the datasheet were read for faults. The logic bench and small benches around the model
and logic were run for that reading; no transistor bench was.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - cal_done rose on the edge that decided the last trim bit, while the encoder loaded a code
       only once cal_done was already high, so for one cycle cal_done was 1 and code 0. An LED
       loop that trusts the code from cal_done would rescale by 16/4 and clip the TIA.
     - high
     - cal_done is a register of the end of calibration, one edge later, and the encoder loads
       whenever calibration is off, so cal_done rises on the edge that brings the first real code.
       Calibration now reads 11 edges from release to cal_done (at most 32).
     - the logic bench and the reset test check code against the ones count of the previous
       decision on every edge with cal_done high, from the first (both fail on the old logic)
   * - R11
     - The agreement's transistor samples sat at -0.15, -0.04, +0.04 and +0.15 step about each
       model transition, so the figure read 0.04, 0.15 or about 0.8: a model 0.16 to 0.24 step off,
       inside the row, failed it.
     - high
     - The samples sit at 0.04, 0.12 and 0.25 step either side, so a truth within the row reads at
       most 0.25 and one outside reads more.
     - tests of the agreement function on offsets of 0, 0.1, 0.2 and 0.3 step in both orders
   * - R12
     - The model was bisected at the ladder input with its TIA inverted out, and the transistor
       reference had no TIA, so an error in the model's transresistance left the figure unchanged.
     - high
     - The agreement is taken in photocurrent: the model bisected in iin, the transistor reference
       the extracted front end and core with the photodiode on a photocurrent staircase about the
       model's transitions. Steps are still counted at the ladder input.
     - row ``model_agreement``; a test that a 10 % transresistance error and a 3 mV offset in the
       model move the figure over the row
   * - R13
     - The LED-loop row could not fail: from any code 1 to 14 one rescale lands within a code of
       target by arithmetic, and a TIA ten times too slow still read 1 pulse.
     - medium
     - Starts at codes 0 and 15 with the TIA clipped (40 and 200 uA) and at the DAC's lower limit,
       the LED dark between pulses, the model's TIA at the decision time held against the
       transistors' step, and limits on the start-miss, train-miss and motion-step figures.
     - own rows ``led_range``, ``led_start_miss``, ``led_train_miss``, ``led_motion_step`` and
       ``led_tia_decision`` on the model_law bench; a test with a slow TIA fails ``led_range``
   * - R14
     - The datasheet gave the TIA offset in percent beside a transition error taken at the ladder
       input, and no rule for how long iin must settle before the deciding edge.
     - medium
     - The datasheet gives the TIA offset in local steps at transition 1 in photocurrent, and the
       settling time before the falling edge of clk that tia_step measures from the dark.
     - tia_dc ``offset_steps`` and tia_step ``settle_before_edge_ns``, named in the datasheet
   * - R15
     - The ladder's bottom bar returned to vss at the core's far end through the met3 line that
       carries the preamps' return current, invisible to a capacitance-only extraction.
     - low
     - The bottom bar has its own 1 um met4 line to the foot of the vss spine, where vss enters
       the core and is labelled. On a resistance extraction the drop fell from 8.6 mV (0.165 step
       at transition 15) to 0.11 mV (0.0024 step).
     - ``make vss-drop`` (doc/ground_return.rst)
   * - R16
     - The 0.1 fF floor of the reduction kept one preamp-output to latch coupling of a slice and
       grounded its mirror, a reduction artefact worth about 0.2 mV of offset.
     - low
     - Capacitors are summed by pair of nets first, and the floor is applied to a slice's mirrored
       couplings together: a coupling stays when it or its mirror reaches 0.1 fF.
     - tests of the reduction with a mirrored pair either side of the floor, in both orders

Review of the plan beyond the specification
-------------------------------------------

The plans of the drawn front end and of the 5-bit logarithmic variant were read for faults in
ordinary operation, at limits and mode changes, and against the budgets, by hand calculation with
kit values.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - Once the front end is simulated from its extraction, the circuit faults planted in tia.sp
       and bias.sp change nothing simulated and go uncaught.
     - high
     - Each slip is planted in layout/frontend.py and the schematic together and rebuilt with
       ``make layout``: the output load drawn 36 um wide, the trim reference drawn at 4 um.
     - faults ``tia_narrow_output_load`` (tia_swing) and ``bias_long_trim_reference``
       (trim_range, on the short model_law bench)
   * - B2
     - A deck that instantiates tia, tia_amp, tia_fb or bias keeps simulating their schematics
       beside the extracted front end, and tia_loop could not break the loop inside the cell.
     - high
     - The front end brings out amp_out and tia_out as two pins, joined by a strap in the top.
       Every deck of signoff/boaflash.toml and signoff/frontend.toml instantiates frontend or the
       top; tia_loop breaks the loop between the two pins on the extraction.
     - row ``tia_phase_margin_frontend`` (signoff/frontend.toml); the core's own benches keep the
       bias schematic as a fixture, which signoff/core.toml allows
   * - B3
     - The ladder's bottom tied to the far-end vss strap; on the longer log5 core the drop would
       move its upper transitions by 0.3 to 1.2 step.
     - high
     - The ladder's own return line of R15, in layout/core.py, which the log5 core will use too.
     - ``make vss-drop`` on the 4-bit core; the log5 core's drop is taken when it is drawn, and
       until then cells/ladder_log.sp states the 0.18 mV (0.02 step) budget beside the ladder's
       bottom (pending row log5-core-layout)
   * - B4
     - The vbt diode of 114 units cannot settle 31 slices' trim gates within the 20 us reset wait.
     - medium
     - The vbt leg carries 5 uA into 228 units of the same 22 nA, drawn in the front end.
     - rows ``bias_settle`` and ``trim_bias_at_release``, and on the whole log5 variant
       ``bias_settle_log`` (13.7 us at ss_cold) and ``trim_bias_at_release_log`` (0.0011 mV)
   * - B5
     - The log5 variant's full detector (about 20 CPU-minutes a run) and its log-law agreement ramp
       at three corners would add 40 to 60 minutes to CI, close to its 120-minute limit.
     - medium
     - CI holds log5 to short rows: the log5 bench walks the whole variant through 25 samples about
       transitions 1, 8, 16, 24 and 31, up and down, and bias_settle_log comes from the same run;
       log5_model takes its agreement at those five transitions, with its ramp at the trims that
       the logic found in the offset run, so it calibrates once; the variant's fault is aimed at
       the short ladder row. The full detector, mismatch draws and model sweeps are make targets
       with records. Each run was timed at ss_cold before its key landed: the log5 bench 6.0
       CPU-minutes (8.8 with its first 45 samples), log5_model 5.5 (about 10 as first written),
       the full detector 24.
     - signoff/log5.toml in CI (9.2 minutes and 56 CPU-minutes for the configuration alone, run
       in the work tree beside nothing else); ``make detector-log``, ``make mismatch-log`` and
       ``make model-sweeps`` recorded in doc/log5.rst and doc/model_sweeps.rst; the CI time of the
       landing in the README. The configuration's 56 CPU-minutes are more than the 30 of its budget
       (README, "CPU time"), and the miss stands in signoff/pending

Review at the front end's landing
---------------------------------

The drawn front end, its extraction, the TIA benches, the planted faults and the documents were
read against the cells at the front end's landing, with the layout script run in memory and a
geometry check; nothing was simulated for the reading. R19 is taken on the drawn top, with the
macro.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R17
     - Over 20 draws a corner the TIA offset at transition 1 had a mean near -2.5 nA and a sigma
       of 3.2 to 4.1 nA, so mean minus three sigma was 0.27 to 0.28 step against 0.25, while the
       CI row took the worst of three draws (0.085 to 0.105 step). The mean came from the mirror's
       diode standing about 0.1 V above the output device's gate.
     - high
     - The output device runs at the diode's current density (W 40 in place of 160), so the
       mirror's drains match; the input pair grows to 600 um2 a side and the mirror to L 6 for
       less Vt mismatch. The row is held on three sigma about the mean over 20 seeded draws a
       corner, from a bench of two operating points, tia_offset, in place of tia_dc's 1 ms ramp.
       The nominal offset at tt falls from -1.98 to -0.29 nA on the schematics; mean less and
       plus three sigma at tt read -0.284 step with the old TIA and -0.190 to 0.209 with the new
       (20 draws, schematics, ``signoff sim`` of the work tree), and on the extracted front end
       -0.160 to +0.173 step over the three corners (CI run recorded in the README).
     - row ``tia_offset_steps`` (samples = 20, statistic = "3sigma", -0.25 to 0.25) at every
       corner in CI; ``tia_offset_steps_nominal`` at the crossings (doc/crossings.rst)
   * - R18
     - The crossings' record printed its table's placeholder in place of the table; the README
       both said and denied that the crossings were rerun, and that nothing was pending; the
       datasheet quoted the phase margin without ss_hot's 59.1 deg; the 1.1 us settling rule
       rested on tt and ss_cold, and settle_before_edge_ns had no row and no crossing.
     - high
     - The record is filled from ``make crossings`` on the redrawn front end, with
       ``tia_settle_before_edge`` as a row; the README's lines are mended; the datasheet quotes the
       worst crossing for phase margin and settling. The output stage is mended: the output device
       at the diode's current density and the nulling resistor at 20 kOhm in place of 10 put the
       zero near 10 MHz, and the reserve reads 61.5 deg at ss_hot (59.1 before). Settling from the
       dark takes 1.12 us at ss_hot and 1.11 us at ff_hot_rc_high, past the 1.1 us rule, so the
       rule is 1.2 us, and the wake bench lights its LED 1.2 us before the deciding edge.
     - ``make crossings`` (doc/crossings.rst); rows ``tia_phase_margin_reserve`` and
       ``tia_settle_before_edge`` in CI; the datasheet's settling rule names ss_hot
   * - R20
     - tia_noise no longer showed that the extracted Rf makes noise, a noiseless Rf would still
       pass the 0.5 mV row, and its 1 MHz band stops short of the loop's crossover near 3 MHz.
     - medium
     - tia_noise prints the output density at 19.95 kHz, where Rf's own noise dominates, with an
       own row of at least 40 nV/sqrt(Hz), and the output noise integrated to 10 MHz beside the
       specification's 1 MHz figure. The density reads 58.5 to 60.6 nV/sqrt(Hz) at the three
       corners, the 1 MHz band 0.118 to 0.139 mV and the 10 MHz band 0.372 to 0.543 mV (extracted
       front end, CI run recorded in the README). With Rf replaced by a noiseless ideal 144 kOhm
       in a copy, the schematics at tt read 33.3 nV/sqrt(Hz) against 59.1, and tia_noise still
       0.120 mV against 0.128, so only the density row fails (``signoff sim --schematic``).
     - rows ``tia_noise_density`` and ``tia_noise_10mhz`` in CI; the datasheet labels both bands
   * - R21
     - tia_step's stimulus lands above transition 1 at ss_hot; from a long dark, 1.2 us leaves the
       output over a quarter step high there.
     - medium
     - Rule stated for tt, ss_cold, ff_hot only.
     - datasheet, Operation and Sleep

Review of the plan for sleep and the macro
------------------------------------------

The plans of the sleep mode and of the analog macro were read against the specification, the
cells, the RTL, the layout scripts' label positions and the kit's Liberty leakage; nothing was
simulated for the reading. S4's front-end part (the bias pins) is taken here; the rest of S4 and
S5 come with the macro.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Sleep seen only through a clock synchroniser is missed when the clock stops within two
       edges of it: the flag stays high, no wake count runs, and the first codes after the wake
       are flagged valid on a recovering TIA and an unsettled vbt. A search cut short by sleep, or
       a reset released in sleep, restarts on an unsettled vbt.
     - high
     - sleep sets an asleep state asynchronously and releases it through a two-flop synchroniser,
       as rst_n does. A new output, ``ready``, is low in sleep and until WAKE = 16 cycles after
       the release, and rises with the first code from a decision after the count; cal_done keeps
       its meaning (calibration has ended since the last reset), because the LED loop needs to
       tell a wake from a new calibration. A search cut short by sleep restarts after the count,
       and so does a reset released in sleep.
     - the logic bench (``make logic-check``, logic_tb and the reset test): sleep with the clock
       running, stopped low and stopped high, a pulse of 0.2 and 1.3 cycles, reset released in
       sleep, sleep at four points of calibration, code and ready checked on every edge
   * - S2
     - No pin carried the logic's counter to a vbt kick; the line (about 120 pF, 210 pF on the
       log5 core) slews about 0.6 V from vdd on its 5 uA leg and would miss 20 cycles on the log5
       core.
     - high
     - The kick is timed inside the bias: for about 5 us after sleep falls (5.3 us at tt on the
       schematic), twelve copies of the vbt sink (60 uA) pull the line down, timed by 0.5 uA
       discharging 2 pF from vdd. A copy of the sink cannot pull the line past the diode's voltage
       at 13 times its current, and the diode then settles it from below. At tt vbt stands 0.020
       mV from its final value at the first valid decision on the 4-bit variant and 0.0019 mV on
       log5 (wake and wake_log, ``signoff sim`` of the work tree).
     - rows ``vbt_at_ready`` and ``wake_cycles`` (wake bench) and ``vbt_at_ready_log`` and
       ``wake_cycles_log`` (wake_log) at every corner in CI
   * - S3
     - The master device was diode-connected on the iref pin, so a clamp on the pin would turn it
       fully on; and the flow's fast Liberty corner (-40 C) reads the logic's leakage a thousand
       times under its value at 70 C.
     - high
     - A series NMOS between the iref pin and the mirror's gate line opens in sleep, the line is
       pulled to vss and only the pin is clamped to vdd; the switch carries only gate current awake,
       so its drop moves no mirror. The logic's leakage is printed from the routed netlist at
       ff_100C_1v95 and stated beside standby_ua.
     - row ``standby`` (``standby_log``) with the clock stopped, at every corner: the front end
       draws under a nanoampere asleep, and the row misses at ff_hot (3.25 and 4.52 uA) for the
       core's own leakage, which stands in signoff/pending; the flow's
       ``leakage_ff_100c_1v95_ua`` figure, 3.98 uA (7.74 uA for 31 comparators) against 0.0024 at
       ff_n40C_1v95 (CI run of 4528180 recorded in the README)
   * - S4 (front end)
     - The front end's bias pins ran in another order and at other heights than the core's straps,
       and iref faced the core, so the macro could not join the cells with straight straps.
     - high
     - The redrawn front end brings vbt, vbn, vbpc and vbp out on its right edge at the core's
       strap heights (12.50, 77.84, 100.44 and 101.19 um from the bottom) and iref and iin on its
       left edge. The pin purpose, the straps into the core and the LEF come with the macro.
     - the front end's DRC and LVS in signoff/frontend.toml; the label positions in
       build/layout/frontend.gds against build/layout/core.gds
   * - S6
     - The wake count and sleep synchroniser took no reset: a power-up state held cal_done to edge
       42 (found by the power-up test).
     - high
     - Reset clears both; sleep still sets the synchroniser.
     - rows calibration_cycles_power_up, _clocked, calibration_edge_power_up (and _log)
