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
