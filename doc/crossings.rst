Corner crossings
================

boaflash is signed off at three corners that move everything the same way: tt, ss_cold (ss, 1.7 V,
0 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 70 C, resistors and capacitors low).
Several of the design's margins are set by two things that move apart, though. The preamp pair's
source follows the PMOS threshold while its drains follow the NMOS diode loads, the TIA's swing at
10 uA is set by the supply against the feedback resistor, and the TIA loop's phase margin is set by
the op-amp's speed against Rf and Cf. None of these is at its worst at a corner that moves
everything together, so we run each block's short benches once more at the crossings of the
specification's ranges (1.7 to 1.9 V, 0 to 70 C) that the three corners leave out.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 12 12 38

   * - crossing
     - process
     - supply
     - temperature
     - res, cap
     - what it loads
   * - ff_hot_1v7
     - ff
     - 1.7 V
     - 70 C
     - low
     - fast and hot at low supply: TIA swing and loop gain, preamp pair headroom
   * - ss_hot
     - ss
     - 1.7 V
     - 70 C
     - high
     - slow loads with a hot pair, TIA swing with Rf at its highest
   * - ff_cold
     - ff
     - 1.9 V
     - 0 C
     - low
     - fast and cold: the largest currents and the smallest trim step
   * - ss_cold_rc_low
     - ss
     - 1.7 V
     - 0 C
     - low
     - slow op-amp with Rf and Cf low: the TIA's phase margin
   * - ff_hot_rc_high
     - ff
     - 1.9 V
     - 70 C
     - high
     - fast op-amp with Rf and Cf high, TIA noise
   * - sf
     - sf
     - 1.8 V
     - 27 C
     - typical
     - NMOS against PMOS: preamp loads and latch inputs
   * - fs
     - fs
     - 1.8 V
     - 27 C
     - typical
     - PMOS against NMOS: preamp pair and loads
   * - fs_hot
     - fs
     - 1.7 V
     - 70 C
     - typical
     - the preamp pair's least headroom, added after fs and ss_hot came close

In this kit's combined models sf has the faster NMOS and the slower PMOS, and fs the reverse. A
single device with W = 4 um, L = 1 um and 0.9 V on its gate at 27 C carries 58.4 uA (NMOS) and
39 nA (PMOS) at sf, 40.8 uA and 184 nA at fs, against 49.2 uA and 85 nA at tt. So fs pairs the
preamp's fast, low-threshold PMOS pair with slow NMOS loads.

The crossings are the corners of crossings/crossings.toml, which includes the sign-off
configuration and adds them, together with nominal forms of the rows that are held with mismatch
in sign-off (``residual_offset_nominal``, ``untrimmed_offset_nominal``, ``tia_offset_nominal`` and
``tia_offset_steps_nominal``).
It lies outside signoff/, so CI does not run it. Every run is nominal (no mismatch), and the core
is its reduced extraction, as in sign-off. ``make crossings`` runs them:

.. code-block:: sh

   signoff sim crossings/crossings.toml tia_loop tia_step tia_dc tia_offset tia_noise bias_start \
       preamp_op trim_sign \
       --corner ff_hot_1v7,ss_hot,ff_cold,ss_cold_rc_low,ff_hot_rc_high,sf,fs,fs_hot \
       --samples 0 -j 3 --out build/signoff/crossings/blocks
   signoff sim crossings/crossings.toml offset --corner ss_hot,sf,fs,fs_hot --samples 0 -j 3 \
       --out build/signoff/crossings/offset
   python3 -m boaflash.values corners build/signoff/crossings/blocks/spec/values.csv \
       build/signoff/crossings/offset/spec/values.csv

The last line sets each row's figure out by crossing. The offset bench takes about 5 CPU minutes a
run, so it runs only at the four crossings most likely to move a threshold: ss_hot, sf, fs and
fs_hot. Note that ``tia_swing`` is defined at 1.7 V, so tia_dc runs at 1.7 V at every crossing, and
once more at the crossing's own supply for ``tia_offset_nominal``.

Results with the redrawn front end
----------------------------------

``make crossings JOBS=6`` was run on the front end as redrawn for sleep, with the TIA's output
device at the mirror diode's current density (W 40), the input pair at 600 um2 a side, the mirror at
L 6 and the nulling resistor at 20 kOhm, on the commit that added the sleep mode. Every run
simulates the reduced extractions of the front end and the core, nominal, with the commands given
above; the whole target took 17 minutes of wall time and 88 CPU-minutes on six cores, beside
nothing else. The table is the target's own (``boaflash.values corners``); "configured" in the last
column means the reduced extractions named above. The target exited with 0.

.. code-block:: text

   ==========================  ===========  ===============  ===============  ===============  ===============  ===============  ===============  ===============  ===============  ==========
   row                         unit         ff_hot_1v7       ss_hot           ff_cold          ss_cold_rc_low   ff_hot_rc_high   sf               fs               fs_hot           netlist
   ==========================  ===========  ===============  ===============  ===============  ===============  ===============  ===============  ===============  ===============  ==========
   tia_phase_margin            deg          64.26            61.53            68.36            65.62            78.89            74.09            71.98            69.32            configured
   tia_settling                mV           0                0.253            0                0                0.095            0.001            0.001            0.001            configured
   tia_swing                   V            1.678 (vdd=1.7)  1.683 (vdd=1.7)  1.678 (vdd=1.7)  1.676 (vdd=1.7)  1.684 (vdd=1.7)  1.682 (vdd=1.7)  1.68 (vdd=1.7)   1.679 (vdd=1.7)  configured
   tia_noise                   mV rms       0.1397           0.1488           0.1087           0.1088           0.1479           0.1263           0.1289           0.1492           configured
   trim_sign_low               codes        9                9                10               11               9                9                9                9                configured
   trim_sign_high              codes        9                9                10               11               9                9                9                9                configured
   preamp_saturation           mV           260.8            238.1            366.2            345.8            259.9            386              244              178.7            configured
   preamp_saturation_slow_hot  mV           260.8 (temp=70)  238.1 (temp=70)  259.9 (temp=70)  238.1 (temp=70)  259.9 (temp=70)  320.2 (temp=70)  178.2 (temp=70)  178.7 (temp=70)  configured
   bias_settle                 us           6.309            7.979            6.032            6.879            7.443            6.783            7.254            7.361            configured
   tia_phase_margin_reserve    deg          64.26            61.53            68.36            65.62            78.89            74.09            71.98            69.32            configured
   tia_noise_density           nV/sqrt(Hz)  60.75            66.96            52.91            52.69            67.32            58.97            59.24            64.22            configured
   tia_noise_10mhz             mV rms       0.5449           0.442            0.4574           0.4637           0.4376           0.438            0.4423           0.4897           configured
   tia_settle_before_edge      ns           947.8            1118             862.1            851.7            1106             1015             973              1012             configured
   tia_swing_reserve           V            1.678            1.683            1.876            1.676            1.882            1.781            1.779            1.679            configured
   tia_offset_nominal          nA           -0.3559          -0.607           -0.04855         -0.1301          -0.5044          -0.2765          -0.3337          -0.834           configured
   tia_offset_steps_nominal    steps        -0.006587        -0.01468         -0.0008668       -0.002272        -0.01247         -0.005802        -0.007002        -0.01791         configured
   residual_offset_nominal     mV                            0.6002                                                              0.3002           0.5998           0.5998           configured
   untrimmed_offset_nominal    mV                            0.9996                                                              0.9996           1                1                configured
   ==========================  ===========  ===============  ===============  ===============  ===============  ===============  ===============  ===============  ===============  ==========

Every row of the specification and every own row holds at every crossing. The front end's own
phase-margin reserve, ``tia_phase_margin_reserve`` (at least 60 deg), reads 61.5 deg at ss_hot,
where it read 59.1 deg on the first drawn front end: the loop gain at 10 uA there is still about 42
dB, with the output at 1.66 V on 1.7 V, and the margin comes from the output stage's smaller gate
and the zero near 10 MHz. ``tia_settle_before_edge``, the time from an LED lit after 2 us of dark
(to 0.67 uA and to 10 uA) until the output stays within a quarter step, reads 1.118 us at ss_hot and
1.106 us at ff_hot_rc_high. At ss_hot, whose resistors are high, 0.67 uA lands above transition 1,
so that stimulus does not bound a pulse at transition 1 there: from a long dark to the corner's own
transition-1 photocurrent, 1.2 us leaves the output more than a quarter step high (a transient of
the extracted front end and core outside ``make crossings``). The datasheet's 1.2 us rule is
therefore stated for tt, ss_cold and ff_hot, and names ss_hot as failing it. The TIA's nominal
offset is at most 0.018 step (fs_hot), the lowest preamp headroom 178 mV at fs and fs_hot (at least
150), and vbt settles within 8.0 us at every crossing (ss_hot), later than before because of the
sleep switch in the master's path and the wake kick at power-up.

Results with the first drawn front end
--------------------------------------

The first drawn front end (the TIA's output device at W 160, the pair at 400 um2 a side, the mirror
at L 4, the nulling resistor at 10 kOhm, no sleep switches) read ``tia_phase_margin`` 59.1 to
71.9 deg, ``tia_offset_nominal`` -1.8 to -3.1 nA, ``bias_settle`` 5.2 to 6.1 us and ``tia_noise``
0.115 to 0.158 mV rms over the eight crossings (``make crossings JOBS=6`` on 94e661e, whose table
is in that commit's copy of this record); its ``tia_settle_before_edge`` was not tabled.

Results before the front end was drawn
--------------------------------------

Every figure below is nominal and comes from ``make crossings JOBS=3`` on the design as it lands:
the TIA and the bias are schematics, and the core is its extraction (reduced by boaflash.reduce),
with the diode loads of the preamp at W 2. signoff labels the rows "schematic" because the TIA and
bias are. Every row is met at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 20 10 8 8 8 8 8 8 8 8

   * - row (unit)
     - limit
     - ff_hot_1v7
     - ss_hot
     - ff_cold
     - ss_cold_rc_low
     - ff_hot_rc_high
     - sf
     - fs
     - fs_hot
   * - tia_phase_margin (deg)
     - at least 50
     - 56.0
     - 60.9
     - 59.3
     - 57.4
     - 65.8
     - 63.1
     - 61.6
     - 59.7
   * - tia_settling (mV)
     - at most 3
     - 0.002
     - 0.598
     - 0.000
     - 0.001
     - 0.004
     - 0.000
     - 0.001
     - 0.005
   * - tia_swing (V, at 1.7 V)
     - at least 1.55
     - 1.677
     - 1.682
     - 1.678
     - 1.676
     - 1.684
     - 1.682
     - 1.680
     - 1.679
   * - tia_noise (mV rms, stretch)
     - at most 0.5
     - 0.196
     - 0.224
     - 0.163
     - 0.161
     - 0.225
     - 0.192
     - 0.195
     - 0.216
   * - tia_offset_nominal (nA, reported)
     - none
     - 2.75
     - -1.09
     - 1.80
     - 0.90
     - -0.31
     - 0.34
     - 0.03
     - 0.59
   * - bias_settle (us)
     - at most 20
     - 12.4
     - 13.4
     - 12.7
     - 14.0
     - 12.2
     - 13.1
     - 13.1
     - 12.9
   * - preamp_saturation (mV)
     - at least 150
     - 260
     - 239
     - 366
     - 346
     - 259
     - 385
     - 245
     - 180
   * - preamp_op at 70 C (mV)
     - at least 150
     - 260
     - 239
     - 259
     - 239
     - 259
     - 319
     - 179
     - 180
   * - trim_sign_low, trim_sign_high (codes)
     - 7 to 13
     - 8
     - 8
     - 10
     - 10
     - 8
     - 10
     - 10
     - 8
   * - residual_offset_nominal (mV)
     - at most 2
     -
     - 0.10
     -
     -
     -
     - 0.10
     - 0.10
     - 0.20
   * - untrimmed_offset_nominal (mV, reported)
     - none
     -
     - 1.0
     -
     -
     -
     - 1.0
     - 1.0
     - 1.0

The row ``preamp_saturation_slow_hot`` belongs to ss_cold at 70 C; in this configuration it runs at
70 C at every crossing, which gives the line "preamp_op at 70 C".

Other figures that the benches print beside their rows:

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 8 8 8 8 8

   * - figure
     - ff_hot_1v7
     - ss_hot
     - ff_cold
     - ss_cold_rc_low
     - ff_hot_rc_high
     - sf
     - fs
     - fs_hot
   * - TIA loop gain at 1 kHz, 0.67 uA (dB)
     - 49.5
     - 55.8
     - 53.4
     - 53.7
     - 55.6
     - 55.6
     - 55.1
     - 52.5
   * - TIA loop gain at 1 kHz, 10 uA (dB)
     - 63.7
     - 29.5
     - 66.7
     - 66.6
     - 61.7
     - 65.8
     - 64.8
     - 61.6
   * - TIA summing node at 10 uA, 1.7 V (mV)
     - -0.55
     - -1.52
     - -0.43
     - -0.47
     - -8.29
     - -0.51
     - -0.69
     - -0.83
   * - TIA recovery from LED off to 10 uA, 2 us (mV)
     - 0.002
     - 1.195
     - 0.001
     - 0.001
     - 0.005
     - 0.000
     - 0.001
     - 0.006
   * - preamp pair source (V)
     - 1.008
     - 1.031
     - 1.133
     - 1.155
     - 1.009
     - 1.137
     - 1.056
     - 0.979
   * - preamp drains, least to greatest (V)
     - 0.685 to 0.748
     - 0.732 to 0.792
     - 0.714 to 0.768
     - 0.757 to 0.809
     - 0.686 to 0.750
     - 0.694 to 0.752
     - 0.756 to 0.811
     - 0.740 to 0.800
   * - trim unit current (nA)
     - 22.8
     - 21.4
     - 23.1
     - 21.0
     - 23.2
     - 21.5
     - 22.8
     - 22.7

The lowest phase margin is 56.0 degrees at ff_hot_1v7, and vbt settles within 14.0 us, inside the
20 us reset wait.

Preamp pair headroom at slow loads and a hot pair
-------------------------------------------------

The first run of the crossings (schematic, core with its estimated wire loads, diode loads at
W/L = 1/8) missed ``preamp_saturation`` at ss_hot (140 mV) and at fs_hot (93 mV). The pair's drains
are set by the NMOS diode loads, which sat at 0.80 to 0.90 V when the NMOS is slow. Its source sits
one source-gate voltage above the 90 mV inputs, and that falls when the PMOS is fast or hot (0.986 V
at fs_hot against 1.161 V at ss_cold_rc_low). The sign-off corners never combine the two, because
ss_cold raises the source together with the drains and ff_hot lowers both. At fs_hot the 93 mV is
under the 4kT/q (118 mV at 70 C) that a pair in weak inversion needs. preamp_op at three more
corners showed that the PMOS must be both fast and hot: sf at 1.7 V and 70 C gave 236 mV, and fs at
1.7 V and 0 C 209 mV, and the supply made no difference (fs at 1.9 V and 70 C gave 92 mV). The
nominal calibration still worked there (trim sign 8 codes, residual 0.4 mV at ss_hot and 0.2 mV at
fs_hot), as did five mismatch samples of the offset bench at fs_hot (0.6 to 0.8 mV after trim).

The diode loads went to W 1.5 first. That held the row on the schematic (167 mV at fs_hot) but not
on the extracted core (132 mV, ``make crossings``), whose tail carries a little more current than
the schematic's (design notes). At W 2 the extracted core keeps 180 mV at fs_hot and 239 mV at
ss_hot, as the table above shows. ss_hot is the ss_cold corner at 70 C, so an own row in
signoff/boaflash.toml, ``preamp_saturation_slow_hot`` (``corners = ["ss_cold"]``,
``at = {temp = 70}``), keeps that case in CI. fs is not a corner of the sign-off configuration, and
neither ``corners`` nor ``at`` can reach it, so fs_hot stays a crossing of ``make crossings``.

TIA near its swing at 10 uA
---------------------------

At ss_hot the feedback resistor is at its highest (about 166 kOhm), so 10 uA puts the TIA output at
1.658 V on a 1.7 V supply (operating point of the tia_loop deck at 10 uA, schematic). The PMOS
output load then has 42 mV across it and leaves saturation, and the loop gain at 1 kHz falls to
29.5 dB, against 61.6 to 66.7 dB at the other crossings. The summing node moves by 1.5 mV, the step
of the ``tia_settling`` row ends 0.598 mV from its final value, and the recovery from LED off ends
1.195 mV away, all inside the 3 mV of the specification. ff transistors with high passives at 1.7 V
and 70 C (tia_dc of ff_hot_rc_high, whose ``tia_swing`` run is at 1.7 V) move the summing node by
8.3 mV at 10 uA, because the output clips at about 1.68 V there. In both cases the ladder input is
far above transition 15 (1.44 V), so the code is 15 as it should be. The case costs nothing today,
but a change that lowers the TIA's swing would show here first.

CPU time
--------

One run of each bench, single-threaded, with five to seven other simulations on the eight cores,
in the first run (schematic core). The extracted core takes about 1.5 times as long in the benches
that hold it (see the README).

=========== ======================
bench       CPU seconds per run
=========== ======================
preamp_op   6
tia_dc      21
tia_loop    29
tia_noise   30
bias_start  70
tia_step    80
trim_sign   84
offset      252
=========== ======================

The short benches take about 6 CPU minutes a crossing, so the eight crossings take about
46 CPU minutes and the four offset runs another 17.
