Model sweeps
============

CI judges the detector's linearity on transistors with two mismatch samples a corner, which is too
few to show how the worst transition spreads over the comparators' offsets and the trim steps.
``make model-sweeps`` records it on the real-number model instead. For each of 20 fixed-seed
mismatch draws at tt, ss_cold and ff_hot, and the nominal run at each, it runs the model bench's
block simulations (the TIA's DC points and step, the trim conditions, and the offset staircases
with the logic's search) and writes that draw's model parameters. The linearity bench then
calibrates the model under the real logic, walks the ladder input along the law at 64 samples a
code, and the transitions are found in its record as the detector's post finds them: the bracket
midpoint's distance from the law plus half the bracket, in local steps.

.. code-block:: sh

   make model-sweeps          # SWEEPS_JOBS=5, SWEEPS_SAMPLES=20, SWEEPS_CORNERS=tt,ss_cold,ff_hot
   signoff sim model/sweeps.toml model_blocks --corner tt,ss_cold,ff_hot --samples 20 -j 5 \
       --out build/signoff/model_sweeps
   python3 -m boaflash.model_sweeps tables build/signoff/model_sweeps --corners tt,ss_cold,ff_hot \
       --samples 20

Sample k is drawn with seed k at every corner, as in ``make mismatch``. The tables land in
build/signoff/model_sweeps/tables.txt. A draw whose simulation failed, or whose parameters or
record can't be read, is listed there under "Draws without a figure", and the target fails.

What the figures are
--------------------

The figures come from the model, with its parameters taken from block simulations of the tia and
bias schematics and the reduced extraction of the core at each corner and draw. The model holds
each comparator's measured offset, trim steps, half-unit cell and tap ratio, and the TIA's
transresistance, offset and settling. It leaves out what happens between decisions: the preamp's
memory of the previous sample, kickback, the latch's noise and the transistor TIA's ringing. The
transistor ramp of the model bench is not run per draw, so the model's agreement with the
transistors is judged only in CI, at each corner without mismatch (row model_agreement, at most
0.25 step). The TIA's own offset does not
enter the figure, because the bench drives the photocurrent through the model's inverse TIA, so the
ladder input follows the law exactly; the specification's transition error is taken at the ladder
input.

At 64 samples a code a bracket is 1/64 code wide, so a transition on the law still reads 0.004 to
0.016 step. Transition 15 reads the most, because its local step is code 14's width while 1/64 code
about transition 15 is wider in volts than anywhere below it.
The figures move in steps of about 1/64 step for the same reason.

Results
-------

The run recorded here is ``make model-sweeps`` on the design as it lands, all 63 runs finished
(20 draws and the nominal run at each corner). Each draw's figure is its worst transition; worst,
mean and sigma are over the 20 draws of the corner.

.. list-table::
   :header-rows: 1
   :widths: 12 16 10 10 12 14 14 12

   * - corner
     - worst (seed)
     - mean
     - sigma
     - nominal
     - largest code error
     - least trim range
     - draws over 0.5
   * - tt
     - 0.095 (5)
     - 0.068
     - 0.012
     - 0.022
     - 1
     - 14.03 mV
     - 0
   * - ss_cold
     - 0.081 (6)
     - 0.065
     - 0.010
     - 0.022
     - 1
     - 12.59 mV
     - 0
   * - ff_hot
     - 0.095 (1)
     - 0.073
     - 0.014
     - 0.022
     - 1
     - 16.05 mV
     - 0

Worst over the 20 draws, per transition, in local steps:

===  ======  =======  ======
n    tt      ss_cold  ff_hot
===  ======  =======  ======
1    0.095   0.081    0.081
2    0.080   0.080    0.095
3    0.080   0.065    0.095
4    0.079   0.078    0.094
5    0.079   0.064    0.079
6    0.078   0.050    0.064
7    0.049   0.049    0.049
8    0.048   0.034    0.034
9    0.047   0.034    0.061
10   0.046   0.046    0.046
11   0.032   0.032    0.032
12   0.018   0.029    0.030
13   0.016   0.016    0.016
14   0.012   0.012    0.012
15   0.048   0.046    0.048
===  ======  =======  ======

No draw has a transition over the specification's 0.5 step, and the worst, 0.095 step, is a fifth
of it. The largest code error is 1, from samples that lie between a transition and the law's place
for it. The low transitions carry the largest errors: a residual offset vos at tap n moves
transition n by 16 vos / (16 - n) at the ladder input, which is (15 - n) vos / Vref of its local
step, so 0.6 mV is 0.093 step at transition 1 and 0.007 step at transition 14. What remains at the
top is the bracket. The CI detector reads 0.17 to 0.18 step on transistors at eight samples a code,
where the bracket alone is worth up to 1/16 code, so the two figures are not the same measurement.

The least trim range over the draws is 12.59 mV each way, at ss_cold with seed 20 (12.75 mV with
seed 18), against 14.56 mV at ss_cold's nominal run and the 12 mV of the project's trim_range row,
which CI holds at nominal only. The worst untrimmed comparator of these draws reads 8 mV at ff_hot
(6 mV at tt and ss_cold, on the offset run's 2 mV staircase), well inside every draw's range, and
the residual after trim is at most 0.7 mV.

The block simulations took 240 to 254 s of CPU time a run on average (at most 298 s) with five
runs sharing the eight cores: 15,500 CPU-seconds, 4.3 CPU-hours, and 56 minutes of wall time on
five cores. The linearity bench takes about 10 ms a draw.

The log5 variant
----------------

``make model-sweeps`` runs the same for log5 from model/sweeps_log.toml, which includes
signoff/log5.toml: the block simulations of the extracted front end and the log5 core schematic,
with the untrimmed staircase and the 4-bit's trimmed one (-1.2 to +1.2 mV, wider than the log5
bench's -0.6 to +0.6 mV for the draws' residuals), and linearity_tb built for 31 comparators, its
transitions found against 96 mV x 15^((n - 1)/30). The tables land in
build/signoff/model_sweeps_log/tables.txt.

.. code-block:: sh

   make model-sweeps SWEEPS_VARIANTS=log5
   signoff sim model/sweeps_log.toml model_blocks --corner tt,ss_cold,ff_hot --samples 20 -j 5 \
       --out build/signoff/model_sweeps_log
   python3 -m boaflash.model_sweeps tables build/signoff/model_sweeps_log --variant log5 \
       --corners tt,ss_cold,ff_hot --samples 20

The 20-draw run was made at tt, ss_cold and ff_hot (``make model-sweeps SWEEPS_VARIANTS=log5
SWEEPS_JOBS=7``, with two short runs of the ladder's tap check beside it for its first minutes). Its
first pass left 15 of the 60 draws without a figure: linearity_tb walked only 1/16 code above
transition 31, as the 4-bit bench does above transition 15, but on the log law an offset moves the
top transition as far as any other, and those draws' transition 31 lay above the walk. The
31-comparator bench now walks half a code past the top, and the tables were made again from the same
block simulations (``python3 -m boaflash.model_sweeps tables build/signoff/model_sweeps_log
--variant log5 ...``); every draw then has a figure.

=========  =====  ==============  ======  ======  ========  =======  ====  =======
corner     draws  worst (seed)    mean    sigma   code err  trim mV  over  nominal
=========  =====  ==============  ======  ======  ========  =======  ====  =======
tt         20     0.158 (19)      0.101   0.021   1         16.86    0     0.041
ss_cold    20     0.158 (19)      0.096   0.021   1         15.44    0     0.041
ff_hot     20     0.158 (19)      0.109   0.022   1         18.83    0     0.041
=========  =====  ==============  ======  ======  ========  =======  ====  =======

Worst is the worst transition over a corner's draws, mean and sigma are of each draw's worst, code
err the largest code error, trim mV the least trim range each way over the comparators and draws,
and over the draws with a transition over 0.5 step. Seed 19's worst is transition 28 at every
corner. The residual offset after trim, from the same block simulations, is 0.5 to 1.0 mV over
the 60 draws (row sweep_residual_offset_log, at most 2 mV), and the least trim range 15.44 mV
(sweep_trim_range_log, at least 12 mV). No draw comes near the 0.5 step limit. The block
simulations took 536 to 559 CPU-seconds a run on average (at most 623 s) with seven runs sharing
the eight cores: 34,600 CPU-seconds, 9.6 CPU-hours, and 83 minutes of wall time.

Two draws at tt were run first to show that the target works:

=========  ==================  =========  ==============  ============  ================
run        worst transition    trim mV    untrimmed mV    residual mV   block CPU (s)
=========  ==================  =========  ==============  ============  ================
nominal    0.041               18.57      2.0             0.3           483
seed 1     0.111 (n = 11)      18.04      6.0             0.8           612
seed 2     0.082               17.37      8.0             0.7           607
=========  ==================  =========  ==============  ============  ================

A residual offset moves its transition by 0.118 local step a mV at every n on the log law, so
seed 1's 0.8 mV is worth 0.094 step wherever it lies. The three runs shared the eight cores with
other simulations, so their CPU time reads high; the offset run, with its 17 untrimmed samples and
25 trimmed ones, is 80 % of each.
