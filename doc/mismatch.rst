Mismatch
========

Each comparator's threshold moves with the mismatch of its preamp pair, loads, bleeders and latch,
and the start-up trim takes it back to within about half a trim step of the reference. What is left
is the residual offset, which the specification holds to 2 mV at every corner. The TIA's own offset
is not trimmed. It moves every transition by the same photocurrent, and the specification asks for
it to be reported as photocurrent. CI holds the residual with three mismatch samples a corner, which
is 45 comparators and too few to show the tail of the distribution. ``make mismatch`` therefore
runs the offset bench and tia_dc with 20 fixed-seed samples at each of the three corners:

.. code-block:: sh

   signoff sim signoff/boaflash.toml offset tia_dc --samples 20 -j 3 --out build/signoff/mismatch
   python3 -m boaflash.values spread build/signoff/mismatch/spec/values.csv
   python3 -m boaflash.values comparators build/signoff/mismatch/spec/values.csv

Sample k is drawn with seed k at every corner, so samples 1 to 3 are those of the CI run. The run
recorded here is ``make mismatch JOBS=5`` on the design as it lands: the core is its reduced
extraction (with the preamp's diode loads at W 2), and the TIA and bias are schematics. signoff's
tables call the netlist "schematic" because the TIA and bias are.

Results
-------

Each sample's figure is the worst over its fifteen comparators. Worst is the sample of largest
magnitude, and sigma is taken over the 20 samples.

.. list-table::
   :header-rows: 1
   :widths: 28 14 10 16 10 10 12

   * - figure (unit)
     - limit
     - corner
     - worst (sample)
     - mean
     - sigma
     - range
   * - residual_mv (mV)
     - at most 2
     - tt
     - 0.7 (8)
     - 0.56
     - 0.088
     - 0.4 to 0.7
   * - 
     -
     - ss_cold
     - 0.6 (6)
     - 0.51
     - 0.055
     - 0.4 to 0.6
   * - 
     -
     - ff_hot
     - 0.7 (1)
     - 0.62
     - 0.067
     - 0.5 to 0.7
   * - untrimmed_mv (mV)
     - reported
     - tt
     - 6.0 (14)
     - 4.75
     - 0.79
     - 3.0 to 6.0
   * - 
     -
     - ss_cold
     - 6.0 (14)
     - 4.65
     - 0.88
     - 3.0 to 6.0
   * - 
     -
     - ff_hot
     - 7.0 (14)
     - 4.90
     - 0.97
     - 3.0 to 7.0
   * - offset_na (nA)
     - reported
     - tt
     - 17.1 (12)
     - 0.56
     - 9.98
     - -16.5 to 17.1
   * - 
     -
     - ss_cold
     - -16.4 (9)
     - -1.32
     - 8.93
     - -16.4 to 13.5
   * - 
     -
     - ff_hot
     - 22.2 (12)
     - 3.50
     - 11.3
     - -15.6 to 22.2

No sample misses a limit. The largest residual is 0.7 mV, at tt (sample 8) and ff_hot (sample 1),
against the 2 mV of the specification.

The same runs give each comparator's signed threshold, 300 a corner, from the offset bench's own
table of thresholds before and after trim:

.. list-table::
   :header-rows: 1
   :widths: 16 12 30 12 12

   * - threshold
     - corner
     - worst (sample, comparator)
     - mean (mV)
     - sigma (mV)
   * - untrimmed
     - tt
     - -5.5 mV (14, 12)
     - -0.49
     - 2.04
   * - 
     - ss_cold
     - -5.5 mV (14, 12)
     - -0.47
     - 2.01
   * - 
     - ff_hot
     - -6.5 mV (14, 12)
     - -0.57
     - 2.11
   * - trimmed
     - tt
     - 0.65 mV (8, 2)
     - 0.05
     - 0.30
   * - 
     - ss_cold
     - 0.55 mV (6, 8)
     - 0.04
     - 0.27
   * - 
     - ff_hot
     - 0.65 mV (1, 9)
     - 0.06
     - 0.32

The untrimmed sigma of 2.0 to 2.1 mV is a little above the 1.8 mV of the plan's budget, and the
worst comparator (6.5 mV at ff_hot) stays well inside the trim range, whose smallest span is
14.1 mV at ss_cold. The trimmed sigma of 0.27 to 0.32 mV is close to what a rounding search leaves
on a 0.9 to 1.1 mV step (its step over the square root of 12 is 0.26 to 0.33 mV), so the trim
DAC's step error and the preamp's memory add little. Note that the thresholds are brackets, read on
a 1 mV staircase before trim and a 0.1 mV staircase after it, and that the figures of the first
table add half a bracket to the largest midpoint.

The first run of this target (schematic core with estimated wire loads, diode loads at W 1) gave
residuals of 0.7, 0.8 and 0.8 mV at worst and untrimmed comparators of up to 9.5 mV, with no miss
either. Its draws are not the same as this run's: each device of the extraction is its own
instance, and the mismatch is drawn per instance.

TIA offset as photocurrent
--------------------------

The comparator tables above are from the run described at the top, before the front end was drawn;
the offset bench was not rerun with 20 samples since. The TIA's offset was, on the drawn front end
with the wider and longer input pair (W 200, L 2) and mirror (W 20, L 4), with tia_dc alone:

.. code-block:: sh

   signoff sim signoff/boaflash.toml tia_dc --samples 20 -j 2 --out build/signoff/mismatch_tia

Every run simulates the reduced extraction of the front end with the extracted core as its load.
offset_na is the intercept of the TIA output through two operating points at 0.67 and 1.34 uA,
referred to photocurrent by the slope between them, so it is already the photocurrent that the
offset stands for. A photocurrent offset moves every transition by the same current, so it weighs
most at the bottom of the range, where a local step is narrowest: code 1 spans 6.86 mV at the
ladder input, 47.6 nA of photocurrent at 144 kOhm. offset_steps divides the offset by that step at
the corner's own transresistance (143.9, 160.0 and 127.0 kOhm).

=======  ================  =====  ===========================  ==========================
corner   offset_na range   sigma  largest offset_steps          own row
=======  ================  =====  ===========================  ==========================
tt       -8.7 to +3.6 nA   3.6    0.182 step                   at most 0.25 step, met
ss_cold  -7.5 to +3.4 nA   3.2    0.176 step                   at most 0.25 step, met
ff_hot   -10.5 to +3.5 nA  4.1    0.194 step                   at most 0.25 step, met
=======  ================  =====  ===========================  ==========================

The mean sits near -2.5 nA: the mirror's diode stands about 0.1 V off the output device's gate,
a systematic offset of 0.25 to 0.4 mV at the output that the pair's size does not remove. The
previous input pair (W 60, L 0.5, mirror W 40, L 0.5, schematic) gave -16.5 to +22.2 nA, 0.36 to
0.41 step; that figure also carried a -2.9 nA lag of the ramp that tia_dc then used (design notes).
The largest offset_steps of each corner is read from the runs' logs; the row itself (CI, three
samples a corner) then judged the same figure.

The front end redrawn for sleep removes the systematic part: the TIA's output device runs at the
mirror diode's current density, so the mirror's drains match, and the input pair (600 um2 a side)
and the mirror (L 6) are larger. CI now holds ``tia_offset_steps`` on the mean less and plus three
sigma over 20 seeded draws a corner, from the short two-point bench tia_offset on the extracted
front end with the extracted core as its load. In the CI run recorded in the README it reads
-0.160 to +0.172 step at tt, -0.158 to +0.172 at ss_cold and -0.159 to +0.173 at ff_hot, against
-0.25 to +0.25. The same 20 draws at tt in a ``signoff sim`` of the work tree gave a sigma of
2.6 nA (0.055 step) about a mean near +0.3 nA, and offsets from -5.8 to +4.3 nA.

CPU time
--------

The 60 offset runs took 429 s of analysis time each on average (at most 503 s, 15699 to 16397 time
points), and the 63 tia_dc runs 27 s each, single-threaded, with five simulations sharing the eight
cores. The whole target took about 456 CPU minutes and 2 h 20 min on five cores.
