log5 records
============

The log5 variant is judged in CI on short rows (signoff/log5.toml): a walk of 25 samples about
transitions 1, 8, 16, 24 and 31 on the whole variant, the ladder's taps, the model's agreement and
the LED loop in the log law, and the 31-comparator logic. The runs below are too long for CI and
are recorded here, misses too. Every run simulates the front end's reduced extraction and the log5
core's schematic with estimated wire loads (cells/core_log.sp), with the 31-comparator logic in
d_cosim, because the log5 core is not drawn yet. They were made on the first drawn front end,
before it was redrawn for sleep with a new TIA output stage, and have not been rerun since; CI's
log5 rows are on the redrawn front end. All of them were made on this machine with other
runs beside them, so their CPU times run high by up to half (an unloaded log5 run at ss_cold took
357 CPU-seconds, the same run beside seven others 556).

Full detector
-------------

``make detector-log`` (records/log5.toml, bench detector_log) runs the log5 deck on a walk up the
whole law, four samples a code at the middles of equal parts of each code in log I, from code 0 to
one sample above transition 31 (125 samples), after the same power-up, 20 us wait and calibration
as the CI bench. The finder takes every transition's bracket from the samples on either side, and
the figure is the bracket midpoint's distance from the law plus half the bracket, so a quarter-code
bracket reads at least 0.12 step.

.. code-block:: sh

   make detector-log JOBS=3    # signoff sim records/log5.toml detector_log --corner tt,ss_cold,ff_hot

.. list-table::
   :header-rows: 1

   * - corner
     - transresistance (kOhm)
     - TIA offset (mV)
     - code error (codes)
     - transition error (steps)
     - calibration (cycles)
     - power (mW)
     - vbt settled (us)
     - CPU (min), time points
   * - tt
     - 143.88
     - -0.302
     - 0
     - 0.131 (n = 31)
     - 11
     - 0.459
     - 13.0
     - 24.1, 21,631
   * - ss_cold
     - 159.95
     - -0.253
     - 0
     - 0.134 (n = 31)
     - 11
     - 0.418
     - 13.7
     - 23.6, 21,826
   * - ff_hot
     - 126.98
     - -0.402
     - 0
     - 0.131 (n = 31)
     - 11
     - 0.513
     - 12.3
     - 24.4, 21,967

Every transition at every corner lies inside its quarter-code bracket, with the bracket midpoint
within 0.003 step of the law, and no sample's code is off the law's. The table gives each bracket
(the highest sample below the transition and the lowest at or above it, in mV at the ladder input)
and the figure in local steps. Transition 31 takes code 30's width as its local step, and its upper
sample is only an eighth of a code above it, so it reads 0.131 rather than 0.120.

.. code-block:: text

    n   law mV   tt: below    above  error   ss_cold: below above  error   ff_hot: below above  error
    1    96.00     94.93    97.09 0.121     94.91    97.07 0.121     94.93    97.10 0.121
    2   105.07    103.89   106.26 0.120    103.87   106.24 0.121    103.90   106.27 0.121
    3   114.99    113.70   116.30 0.120    113.68   116.27 0.121    113.71   116.30 0.120
    4   125.86    124.44   127.28 0.120    124.41   127.25 0.121    124.45   127.29 0.120
    5   137.75    136.20   139.31 0.120    136.17   139.27 0.122    136.20   139.31 0.120
    6   150.76    149.06   152.47 0.120    149.03   152.43 0.122    149.07   152.47 0.120
    7   165.00    163.14   166.87 0.120    163.10   166.83 0.122    163.15   166.87 0.120
    8   180.59    178.55   182.63 0.120    178.51   182.58 0.122    178.56   182.63 0.120
    9   197.65    195.42   199.88 0.120    195.37   199.83 0.122    195.43   199.89 0.120
   10   216.32    213.88   218.76 0.120    213.83   218.71 0.122    213.89   218.77 0.120
   11   236.76    234.09   239.43 0.119    234.03   239.37 0.122    234.09   239.44 0.120
   12   259.12    256.20   262.05 0.119    256.14   261.98 0.122    256.21   262.06 0.120
   13   283.60    280.40   286.80 0.119    280.33   286.73 0.122    280.41   286.81 0.120
   14   310.39    306.89   313.90 0.119    306.82   313.82 0.122    306.90   313.91 0.120
   15   339.71    335.88   343.55 0.120    335.80   343.46 0.122    335.90   343.56 0.120
   16   371.81    367.61   376.00 0.120    367.52   375.91 0.122    367.63   376.02 0.120
   17   406.93    402.34   411.52 0.120    402.24   411.42 0.122    402.36   411.54 0.120
   18   445.37    440.35   450.40 0.120    440.24   450.29 0.122    440.37   450.42 0.120
   19   487.45    481.95   492.95 0.120    481.83   492.83 0.122    481.97   492.97 0.120
   20   533.49    527.48   539.52 0.120    527.35   539.38 0.122    527.50   539.54 0.120
   21   583.89    577.31   590.49 0.120    577.17   590.34 0.122    577.34   590.51 0.120
   22   639.05    631.85   646.27 0.120    631.69   646.11 0.122    631.88   646.30 0.120
   23   699.42    691.54   707.32 0.120    691.36   707.14 0.122    691.57   707.35 0.120
   24   765.49    756.87   774.14 0.120    756.68   773.95 0.122    756.90   774.18 0.120
   25   837.81    828.37   847.27 0.120    828.16   847.06 0.122    828.41   847.31 0.120
   26   916.95    906.62   927.31 0.120    906.39   927.08 0.122    906.66   927.36 0.120
   27  1003.58    992.27  1014.91 0.120    992.02  1014.66 0.122    992.31  1014.96 0.120
   28  1098.38   1086.00  1110.79 0.120   1085.73  1110.51 0.122   1086.06  1110.84 0.120
   29  1202.14   1188.60  1215.72 0.120   1188.30  1215.42 0.122   1188.65  1215.78 0.120
   30  1315.71   1300.88  1330.57 0.120   1300.55  1330.24 0.122   1300.94  1330.63 0.120
   31  1440.00   1423.76  1456.26 0.131   1423.41  1455.90 0.133   1423.83  1456.33 0.131

The plots (``make plots-log``) are doc/transfer_log5.png and doc/transition_error_log5.png.

Mismatch draws
--------------

``make mismatch-log`` (records/log5.toml, bench log5, rows function_log_mismatch and
transition_error_log_mismatch) runs the CI walk on three fixed-seed mismatch draws at each corner,
besides the nominal run. Sample k is drawn with seed k at every corner.

.. code-block:: sh

   make mismatch-log JOBS=6    # signoff sim records/log5.toml log5 --samples 3

.. list-table::
   :header-rows: 1

   * - corner
     - code error, worst of 3 (codes)
     - transition error, worst of 3 (steps)
     - mean, sigma (steps)
     - nominal (steps)
     - TIA offset over the draws (mV)
   * - tt
     - 1
     - 0.173 (sample 2)
     - 0.172, 0.001
     - 0.149
     - -0.65 to +0.16
   * - ss_cold
     - 1
     - 0.296 (sample 1)
     - 0.292, 0.004
     - 0.294
     - -0.60 to +0.21
   * - ff_hot
     - 1
     - 0.150 (sample 1)
     - 0.150, 0.0001
     - 0.150
     - -0.75 to +0.07

Every draw meets both rows (at most 1 code and 0.5 step). The figure moves little between draws
because the walk brackets each transition to 0.15 step: a draw moves a transition's bracket
midpoint by at most one bracket (the midpoints read -0.075, +0.075 or up to +0.146 step), and the
ss_cold runs sit at 0.29 to 0.30 step because, as at nominal, their samples on the law land a
fraction of a millivolt under it and read the lower code (doc/design_notes.rst, "A walk sample on
the law itself"). Three draws a corner cannot show the tail; the model's sweeps below give it.

Model sweeps
------------

The tail of the transition error over mismatch comes from the model (``make model-sweeps``, 20
draws a corner, doc/model_sweeps.rst): the worst transition of any draw is 0.158 step at every
corner (seed 19, transition 28), the mean of the draws' worst 0.096 to 0.109 step, the residual
offset after trim 0.5 to 1.0 mV and the least trim range 15.44 mV. No draw comes near 0.5 step.

Planted fault on transistors
----------------------------

The CI fault log_ladder_fencepost (tests/faults/log_ladder_fencepost.patch: the ladder's bars
computed with r = 15^(1/31)) is judged in CI on ladder_tap_error_log. Its effect on the locked rows
was taken once on a patched copy of the project, ``signoff sim signoff/log5.toml log5
ladder_taps_log --corner tt,ss_cold,ff_hot``:

.. list-table::
   :header-rows: 1

   * - corner
     - transition_error_log (steps)
     - function_log (codes)
     - ladder_tap_error_log (steps)
   * - tt
     - 5.299
     - 1
     - 0.970
   * - ss_cold
     - 5.255
     - 2
     - 0.969
   * - ff_hot
     - 5.299
     - 1
     - 0.970

The slip puts transition 31 at 1.32 V, 0.97 step low by the tap check. In the walk, transitions 8
and 16 read 0.15 to 0.3 step low, and transitions 31 and, at two corners, 24 or 16 fall below the
walk's lowest sample about them, so their brackets reach down to the previous transition's samples.

Crossings
---------

The log5 variant's new block is its ladder; the slices, front end and logic are the 4-bit
variant's, whose crossings ``make crossings`` takes (doc/crossings.rst). ``make crossings-log``
runs the ladder's tap check (ladder_taps_log, log5 core schematic at an operating point, 1.44 V at
the ladder input) at the eight crossings of crossings/corners.toml.

.. list-table::
   :header-rows: 1

   * - crossing
     - worst tap error (steps)
     - at transition
   * - ff_hot_1v7 (ff, 1.7 V, 70 C, passives low)
     - 0.0005
     - 21
   * - ss_hot (ss, 1.7 V, 70 C, passives high)
     - 0.0130
     - 22
   * - ff_cold (ff, 1.9 V, 0 C, passives low)
     - 0.0151
     - 21
   * - ss_cold_rc_low (ss, 1.7 V, 0 C, passives low)
     - 0.0163
     - 21
   * - ff_hot_rc_high (ff, 1.9 V, 70 C, passives high)
     - 0.0141
     - 22
   * - sf (1.8 V, 27 C)
     - 0.0003
     - 25
   * - fs (1.8 V, 27 C)
     - 0.0003
     - 25
   * - fs_hot (fs, 1.7 V, 70 C)
     - 0.0091
     - 22

Every crossing meets the 0.05-step row. The largest errors come where the passives' corner and the
temperature move the bars' bodies the same way (low passives and cold, or high passives and hot):
the heads, which have no temperature coefficient and a smaller corner swing, then stand for a
different share of each bar. At the three CI corners the two effects cancel (at most 0.0011 step).
