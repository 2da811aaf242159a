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
