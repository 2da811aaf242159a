Design notes
============

Each design failure met while building boaflash, with its cause and its fix. Figures name the run
that made them and say whether they come from the schematic or the extracted core.

Circuits
--------

Trim bias line settles after a short reset wait
   The first detector deck released reset 10 us after the supply and master current reached their
   final values. bias_start (schematic, tt) showed vbt still moving at that point: it settles to
   0.1 mV only 12.6 us after the ramp (11.8 us at ff_hot, 13.5 us at ss_cold), because the line's
   2.5 uA diode current drives the gates of 17 trim DACs and the wide diode itself (about
   13000 um2 of gate, so near 100 pF), a time constant of about 1.5 us.
   In the detector at tt vbt was still 0.69 mV off its final value at release, about 1.4 % of every
   trim current. The calibration then runs on the wrong unit current. Reset is now released 20 us
   after valid supply and master current, which is the design's minimum wait, and the detector
   powers up from zero and waits exactly that long. Row ``bias_settle`` holds vbt's settling time
   under the wait, and row ``trim_bias_at_release`` holds vbt at release within 0.1 mV of its final
   value (5e-5 mV in the detector at tt after the change).

Preamp pair out of saturation with slow loads and a hot pair
   The crossings run (``make crossings``, schematic, nominal) found ``preamp_saturation`` missed at
   ss, 1.7 V, 70 C (140 mV) and at fs, 1.7 V, 70 C (93 mV, under the 4kT/q of 118 mV that a pair in
   weak inversion needs). The pair's drains follow the NMOS diode loads, which sit at 0.80 to
   0.90 V when the NMOS is slow, while its source is one source-gate voltage above the 90 mV
   inputs and falls when the PMOS is fast or hot. The three corners never combine the two. The
   diode loads first went from W 1 to W 1.5 (L 8), which gave 167 mV at fs, 1.7 V, 70 C on the
   schematic but only 132 mV on the extracted core, whose tail carries a little more current (see
   below). They are now W 2, which lowers the drains by about 80 mV against W 1 and leaves the
   pair 180 mV at fs, 1.7 V, 70 C and 239 mV at ss, 1.7 V, 70 C on the extracted core (preamp_op).
   The preamp's gain falls by about the square root of 2 against W 1. With W 2 the trim sign test
   still finds 8 to 10 codes between +5 and -5 mV, the nominal residual is 0.1 mV at every corner
   and recovery makes no wrong decision (extracted core, tt, ss_cold and ff_hot). The ss case is
   now row ``preamp_saturation_slow_hot``; fs stays a crossing of ``make crossings``, because no
   row can reach an fs corner.

Latch hysteresis from the SR latch
   The NOR SR latch was first driven straight from the StrongARM's outputs. Its state, which is the
   last decision, loaded those nodes unevenly and gave up to 6 mV of hysteresis in the slice.
   Inverters now sit between the StrongARM and the SR latch.

Preamp memory after overdrive
   The first preamp had bleeders of 2.3 um, which took about three quarters of the current that
   reaches each load. The bleeders are NMOS sources from vbn and the tail a PMOS source from vbp, so
   they do not track: at ff_hot the tail gave 4.45 uA and each bleeder 2.26 uA, more than half the
   tail, and preamp_op found a starved diode with its drain at 0.21 V under 15 mV of overdrive. With
   mismatch the same happened at smaller overdrive, and the starved drain came back too slowly for
   the next decision. In the offset bench at tt (three mismatch samples) comparator 5 of the third
   sample, whose threshold was 6.5 mV, still read 1 at 0.4 mV 0.4 us after a 15 mV input, and its
   search ended 2.25 mV off, over the 2 mV of the specification. The bleeders are now 1.5 um and
   take about half of the load current, so the diodes keep 1.35 uA, the drains stay between 0.73
   and 0.90 V over the same overdrive at every corner, and the pair keeps 181 mV of Vsd at ff_hot
   (preamp_op, row ``preamp_saturation``). The estimated gain falls from about 6.5 to about 4.

TIA offset against phase margin
   The front end's own margin asks for a TIA offset of at most 0.25 local step at transition 1 in
   photocurrent (11.9 nA at 144 kOhm); the pair of W 60, L 0.5 and the mirror of W 40, L 0.5 gave
   0.36 to 0.41 step over 20 draws a corner. A longer pair alone (L 8) made it worse, from 1.74 to
   2.0 mV sigma in tia_dc draws at tt (schematic), because the pair left weak inversion and more of
   the mirror's mismatch reached the input. The area now comes from the width: the pair is W 200,
   L 2 (W/L kept at 100) and the mirror W 20, L 4, which gives 0.18 to 0.20 step worst over 20
   draws a corner (schematic). The larger devices cost 6.3 deg at ff_hot (56.7 to 50.4 deg) through
   the pair's input capacitance and the first stage's slower pole. Cf went from 1.0 to 1.3 pF
   (+7.8 deg), Cc from 1.0 to 0.8 pF (+3 deg) and the nulling resistor from 5 to 30 squares
   (+2 deg), for 64.2 deg on the schematic and 62.2 deg on the extracted front end at ff_hot. The
   price is RfCf, 190 ns against 144 ns, so iin must now be settled about 1.0 us before the deciding
   edge when the LED lights from dark (tia_step, schematic).

Phase-margin reserve at ss_hot
   ``make crossings`` on the drawn front end read 59.1 deg at ss, 1.7 V, 70 C with passives high,
   at 10 uA, against the front end's own 60-degree reserve (62.2 deg or more at the CI corners).
   There Rf is about 166 kOhm, the output sits at 1.66 V on 1.7 V, the output load leaves
   saturation, the loop gain at 1 kHz falls to 42 dB and the crossover at 10 uA moves to 1.0 MHz
   (tia_loop at ss_hot, extracted front end). The locked 50-degree row holds. It is not mended yet and stands in
   signoff/pending.

Recovery from a dark LED
   In the dark the TIA's output sits on the bottom rail with the loop open, because its offset is
   negative. After a step to 0.667 uA the output waits about 250 ns, then overshoots by 12 %
   (tia_step, schematic, tt). It is not mended: the settling rule of the datasheet, taken from the
   dark, includes it.

TIA offset from the mirror's drains
   Held on three sigma about the mean over 20 draws a corner, the TIA offset at transition 1 read
   -0.284 step at tt against -0.25 (tia_offset, schematics, ``signoff sim`` of the work tree): a
   nominal -1.98 nA, because the output device (W 160) sat about 0.1 V under the mirror's diode
   and the mirror's drains did not match. The output device now runs at the diode's current
   density (W 40), the input pair grew from 400 to 600 um2 a side and the mirror from L 4 to L 6;
   the nominal offset reads -0.29 nA and three sigma -0.190 to 0.209 step at tt on the schematics,
   -0.159 to 0.172 on the extracted front end.

TIA phase margin at ss_hot
   The front end's own reserve (at least 60 deg) read 59.1 deg at the ss_hot crossing at 10 uA
   (extracted, ``make crossings``), where the output sits at 1.66 V on 1.7 V and the output load
   leaves saturation, so the loop gain falls to 42 dB. The smaller output device (a lighter gate on
   the first stage) and a 20 kOhm nulling resistor in place of 10, which brings the zero near
   10 MHz, give 63.2 deg on the schematics and 61.5 deg on the extracted front end at ss_hot
   (``make crossings`` on the redrawn front end); the loop gain there is still 42.8 dB.

Settling before the edge at ss_hot
   The rule that an LED lit from the dark must be on 1.1 us before the deciding edge rested on tt
   and ss_cold. At the crossings the TIA took 1.118 us at ss_hot and 1.106 us at ff_hot_rc_high to
   come within a quarter step at transition 1's level (tia_step, extracted, ``make crossings``), so
   the rule is now 1.2 us at tt, ss_cold and ff_hot (the datasheet's section "Operation", which
   names ss_hot as failing it from a long dark), and the wake bench lights its LED 1.2 us before the
   first valid decision.

Layout
------

Wire-load capacitors against LVS
   The core's schematic carried estimated wire loads as ideal capacitors until it was drawn.
   signoff's LVS refuses ideal elements in a schematic, so they were taken out when the layout
   came in. Every bench now simulates the extraction in their place.

clkl shorted to vss through a dummy slice
   The clock strap from the driver at the left end first ran over dummy slice 0, whose clkl pin is
   tied to vss, and LVS found clkl on vss. clkl now crosses the dummy on met4 and drops onto its
   strap in slice 1's lane.

Tail fed only through its n-well
   The preamp's tail and cascode reached vdd at one end only through their n-well, which LVS
   reports as an open source. The n-taps at both ends are joined in met1.

Strap coupling into bias and reference lines
   The first strap order put clkl about 1 um from vbp (27 fF of coupling) and cal beside vref
   (33 fF). The StrongARM's two clock contacts are now joined on met4 inside the slice, so one
   clkl strap runs between a vss and a vdd strap, and cal between vss and vdd too. The extraction
   gives 0.8 fF from clkl to vbp and under 1 fF from cal to vref.

Spare trim places as devices
   The trim array has 36 places for 33 units. The three spares were first drawn as shorted
   transistors, 51 devices in the core that every bench simulated for nothing. Their gates are
   now left off.

Via landings across strap pitch
   Landings grown to the minimum metal area grew across the strap direction and came within
   0.3 um of the next strap. met3 and met4 landings grow along the straps.

Ladder length and LVS
   The layout fault was planned as one ladder segment drawn long, on the reading that LVS does not
   compare resistor bodies. signoff's LVS does compare a res_high_po's length: a bar drawn 6 um
   (10 %) long failed it (``xr9 ... W=1 L=60.5 in the schematic and W=1 L=66.55 in the layout``).
   It passes only what lies within its 1 % size tolerance, and 1 % on the bottom bar moves
   transition 15 by 0.018 step. Row ``ladder_tap_error`` therefore holds the extracted ladder to
   the plan's 0.01 step budget rather than 0.02, and the planted fault draws that bar 0.6 um long
   (0.018 step at every corner, caught).

Extracted core's CPU time
   As extracted (with the W 1.5 loads of the time), the core held 2077 MOSFETs (every finger a
   device, 68 of them shorted pair dummies) and 6475 capacitors, against the schematic's 1247 MOSFETs. The detector at ss_cold
   took 821 CPU seconds against 348 on the schematic, and the offset bench 629 against 264, each
   with two or three other simulations on the machine. boaflash.reduce merges parallel fingers
   into one device with nf (the kit's mismatch scales with the whole area, so the spread is the
   same), drops the shorted dummies, and grounds couplings under 0.1 fF on both sides (78 fF of
   8750 fF), leaving 1264 MOSFETs and 3009 capacitors. The same runs then take 499 and 405 s. A
   recovery run at ss_cold showed where the rest goes: 111 s of analysis with the merged devices
   alone, 159 s with all 6475 capacitors, against 115 s on the schematic.

Schematic tail against its bias reference
   The preamp's tail is drawn as two 5 um fingers, as the vbp reference in the bias block is, but
   the schematic writes it as one 10 um device, and the kit's current per um differs between the
   two. The extraction therefore carries a little more tail current than the schematic, and the
   drains sit about 40 mV higher (preamp_op at tt with W 1.5 loads: 0.760 V extracted, 0.719 V
   schematic, lowest drain). The extraction is what the rows judge.

Front end against the rules
   The first front end drawings met Magic's and KLayout's rules one at a time: implant boxes drawn
   a run at a time left 0.02 um gaps (psdm spacing), so each row has one implant box; two rows'
   stubs shared one met2 track at nearly the same x (overlapping via1), so they have their own
   tracks; the load diode's stub rose through the upper row's tap and shorted vl to vdd; the vbt
   array and the 50 um pair rows had columns more than 15 um from a tap (Magic's LU.3), so both
   have taps in the middle; the via3 array of a 25.5 um MIM plate broke m4.3, so the array is sized
   from the plate less 0.8 um; the iin line crossed Cf's plate edge twice on met4, and now passes
   under the plate and enters once; and after the bias rows moved, a bias vss riser ran through
   Cc's bottom plate and shorted amp_out to vss.

Feedback resistor bars and LVS
   Rf was first drawn as eight equal bars. Each joint adds a contact head of about 0.94 square, so
   the bars' bodies were shortened to keep the total at 441.9 um, but LVS compares the merged
   series length and found eight shortened bars 1.9 % short, outside its 1 %. Four bars of
   109.585 um (0.8 % short by LVS's count, with the heads giving the drawn resistance) pass.

Ladder ground through the preamps' return
   The resistance extraction of the core (``make vss-drop``) found the ladder's bottom 8.6 mV above
   the core's vss at 1.44 V, 0.165 step at transition 15, three to eight times the 1 to 3 mV
   estimated, because the bottom bar returned through the far-end met3 strap that carries the
   preamps' current. A first own return line still read 1.07 mV: the vss label sat one via3 from
   the spine's foot, so the whole core's current crossed that via. With the label on met4 at the
   foot the drop is 0.275 mV, and with the line 1 um wide 0.114 mV (0.0024 step).

Benches and tools
-----------------

Probes inside a loop
   preamp_op read every slice's pair source and drains in a ``foreach`` loop with names built from
   the loop variable. signoff maps schematic names onto the extraction's flat names only where
   they are written out, so on the extracted core every probe failed. The deck now writes the 30
   probes out.

CPU time from ngspice
   ngspice 45 here prints no CPU time for ``rusage cputime``, and ``totalcputime`` gives the
   elapsed time. ``rusage time`` prints the analysis time, which matched the CPU time within 3 s,
   and the core's decks use it.

TIA output impedance for the core's benches
   core_ramp and recovery drive the ladder through a network fitted to the TIA's closed-loop output
   impedance (AC runs of the TIA schematic at 0.67, 2 and 10 uA). Between about 200 kHz and 1 MHz
   that impedance has a negative real part, which no passive network follows. The fit (30 Ohm,
   then 87 uH in parallel with 2 kOhm, and 1.1 pF) follows the 10 uA curve within a factor of 1.5
   from 1 kHz to 1 GHz at every corner and lies up to 2.1 times above the 0.67 uA curve, which errs
   toward more kickback.

Ladder row limit
   A first limit of 0.05 step on ``ladder_tap_error`` would have missed a fault: one segment 10 %
   long in the middle of the ladder reads only 0.042 to 0.050 step (schematic copies of the
   ladder), because a middle segment moves the middle taps least in local steps.


Offset bench, last untrimmed sample
   The offset bench returned vcal to the reference 0.4 us before its last untrimmed sample, so
   that sample was taken at 0 mV instead of +16 mV. It widened the bracket of any comparator that
   read 1 there and made the untrimmed figure about 6 mV in every mismatch sample. vcal now returns
   after that sample.

Supply node read as a parameter
   ngspice reads the nodes of a subcircuit call from the hundredth on as parameters and renames
   any that shares a .param's name. With the trims and outputs first, the core's vdd port fell past
   that point and was silently disconnected. The core's supplies and bias lines now come before its
   trims and outputs.

DC sweep of the TIA
   tia_dc first used a .dc sweep of the photocurrent. Each point of the sweep needed gmin stepping
   (about 3.5 s a point, so about an hour for 1001 points at one corner), and the TIA with its bias alone still needed
   it at a third of the points. The sweep is now a 1 ms photocurrent ramp in a transient, whose lag
   is RfCf times the slope (3 pA of offset, 0.4 mV of output), and it runs in about 20 s.

Detector CPU time
   With a 20 ns maximum step the detector took 8.2 CPU minutes at tt (25194 time points). Most points
   sit in the 25 ns after each clock edge (about 115 of 146 a cycle), where the latches regenerate,
   and neither slower bridge edges, a larger trtol nor Gear integration moved them. A 50 ns maximum
   step and a clock that starts two cycles before reset release brought it to 20393 points, and
   the KLU solver cut the CPU time of a 60 us run from 123 s to 100 s with the same points.

   On the machine of the CI run the same detector then took 12.9 CPU minutes at tt (777 s alone,
   20170 points), and the 60 us run 205 s instead of 100 s. ngspice's own statistics for that run
   put 150 s of it in device evaluation, at 4.4 Newton iterations a point. With 1 ns bench clock
   edges instead of 5 ns the 60 us run needed 23970 iterations for 6408 points instead of 29151
   for 6665, and the whole detector took 490 s (19712 points). Each trim DAC steering cell then
   lost its second inverter, which only buffered the off switch's gate, so the core has 204
   fewer MOSFETs, and the detector takes 369 s (6.1 CPU minutes, 19693 points, with three other
   runs on the machine). The transitions' brackets are the same to 0.01 mV through both changes.

   Two other changes were tried and dropped. ngspice lowers trtol from 7 to 1 for the whole circuit
   once it holds an XSPICE device, which is why a larger trtol in .options had never taken effect,
   and ``set xtrtol=7`` overrides that. It halved the time points (308 s at tt with the same
   transitions), but in the CI run at ss_cold, mismatch sample 1, comparator 3 came out 0.75 step
   low and one sample's code one low at 125.9 mV. The same run at trtol 1 gives 0.168 step. The
   offset bench at tt also moved one comparator's code by one, and trim_sign's code difference fell
   from 9 to 8. Every bench keeps trtol at 1. Device bypass (``.options bypass=1``) cut the run to
   449 s but left vbt 0.22 mV off its final value at reset release, against 7e-5 mV without it.
   Bypass reuses a device's last currents while its voltages move by less than the tolerances,
   and the line's slow settling is made of such moves. All of these runs are of the schematic.

Control-section vectors
   A vector made with ``let`` after one ``op`` is not visible after the next ``op`` in the same
   deck, because it lives in the first plot. The detector reads it as ``op1.name``.

Batch runs and .tran
   ``ngspice -b`` runs a deck's .tran again after the .control section ends, unless the section
   ends with ``quit``. Decks that run their own analyses end with ``quit``.

Loop variables in node names
   In a ``foreach`` loop, ``$n.`` inside a node name is not substituted. The decks write
   ``xs{$n}`` instead.

vlnggen port width
   vlnggen passes at most 32 bits on one port of the wrapper and exits with 0 when the build fails.
   The wrapper's 81-bit output is carried as three 27-bit words, and the Makefile checks that the
   library exists and that the word order is the one the decks expect.

TIA offset biased by its own ramp
   tia_dc took the offset from a fit to a 20 nA/us photocurrent ramp. Its comment put the ramp's
   lag at 3 pA; it is 20 nA/us times RfCf, 2.9 nA, or -0.41 mV at the output at tt, so every offset
   recorded before was shifted by about -2.9 nA. The intercept now comes from two operating points,
   at 0.67 and 1.34 uA.

Schematic names in a bench on an extraction
   tia_noise printed the feedback resistor's own noise by its schematic instance name, which does
   not exist in the extracted front end and would void the run, so that figure was dropped. The
   poly resistors' noise was shown on the schematic at the first landing. bias_start likewise can
   no longer read the bias's own supply current inside the front end, which has one supply pin,
   and prints the front end's (front_supply_ua).

Resistance extraction and the solver
   On the core's resistance extraction, ladder_taps had not found its operating point after
   5 minutes with ngspice's default sparse solver. layout/core_rc.toml selects KLU and allows
   60 minutes; the run takes about 25 s.

XSPICE devices cut the truncation tolerance
   With d_cosim in a deck, ngspice sets trtol to 1 for the XSPICE devices, so the detector made
   21,326 time points at tt. ``set xtrtol=7`` in every deck that holds the logic restores the
   kit's usual truncation: the detector at tt takes 11,519 points and 309 s in place of 570 s.
   code_error_max, cal_cycles, power_mw, vbt_step_mv and recovery_errors read the same at tt and
   ss_cold; transition_error_steps at tt moved from 0.1696 to 0.1801 step and the offset bench's
   residual at tt from 0.5002 to 0.5998 mV, one 0.1 mV step of its staircase, from calibration
   ties on the nominal runs (``signoff sim`` of the work tree, extracted). The first CI run with
   xtrtol in every such deck (of 1b408fe) then read model_agreement 0.25 step at tt, at its limit,
   and log5_model stopped at ff_hot: at trtol 7 the transistors' search put comparator 1 on code 16
   where the model's put it on 15 (a tie within about 0.2 mV), and at ff_hot the log5 offset run's
   trimmed threshold fell outside its 0.6 mV staircase. Without xtrtol the model bench at tt reads
   0.04 step with code 15 on both, and log5_model at ff_hot runs through with 0.04 step (``signoff
   sim`` of the work tree). The model bench's two decks with the logic (model_offset and model_ramp)
   keep trtol at 1, at about 5 more CPU-minutes a corner, because they are the model's reference.

Model bench
-----------

Operating points of the core need gmin stepping
   With the kit's compatibility mode (``ngbehavior=hsa``, which its models need), every operating
   point of the extracted core needed gmin stepping, even inside a ``.dc`` sweep, at about 4 s a
   point at ss_cold. The model bench's trim conditions are therefore steps of one short transient:
   ten conditions take about 9 s, and the values agree with operating points within 1 uV.

TIA step rings
   The TIA's closed-loop step from 0.67 to 10 uA overshoots by 3.7 % at tt (extracted core as
   load), so no single exponential fits its tail. The model's time constant is taken where the
   output has covered 1 - 1/e of the step: 187 ns at tt, 216 ns at ss_cold and 162 ns at ff_hot.

Mismatch follows device order
   ngspice draws mismatch in the order of the kit's devices in a deck. Decks that place the bias
   and then the core get the same draws whatever else they hold, but a TIA placed ahead of the core
   changes the core's draws. The model bench's three core decks keep bias then core, so the search
   in the offset deck and in the ramp finds the same trim codes in a mismatch sample.

Reading the trims on the edge
   cal_done rises 9.5 periods after reset release, so a deck that reads the trims 10 periods after
   release reads them on the edge. The model bench waits 12 periods before its trimmed staircase
   and 11 before its first ramp sample.

Model decks on the old TIA ports
   When the TIA gained its amp_out pin, the model's TIA block simulation stopped with "Too few
   parameters for subcircuit type tia": the model's decks instantiated tia and bias directly. They
   now instantiate frontend, as every deck of the detector's configuration must, so that they
   simulate the extraction.

Model's TIA on a one-cycle pulse from dark
   With the LED dark between pulses and lit 400 ns before the deciding edge, the transistors come
   off the bottom rail, overshoot and ring, and at 0.67 uA differed from the model's single time
   constant by 1.1 to 2.0 local steps. Each LED pulse in the loop's run is now two clock periods
   long and decided 1.4 us after it lights, past the 1.0 us that tia_step measures from dark; the
   difference is then 0.008 to 0.071 step (row ``led_tia_decision``).

Clipped pulses with a capacitor for a photodiode
   At 200 uA the summing node, loaded only by a 10 pF capacitor, ran to -7.5 V and the TIA stayed
   at the top rail for about 4 us. The TIA block simulation now uses a junction photodiode of
   10 pF at zero bias, which clamps near -0.5 V; in range it gives the same figures.

A slow TIA passed the LED loop
   A model TIA ten times slower than any corner still read one pulse on ``led_loop``: from the
   dark it only scales the code, and the one-code band absorbs that. Row ``led_range`` (starts at
   codes 0 and 15 with the TIA clipped, and at the DAC's lower limit) reads 6 pulses for it against
   4, and a test holds that.

The bench split by job
   boaflash/model_bench.py had grown to four jobs. It is now model_stimulus.py (timing, variants
   and the generated includes), model_blocks.py (the block simulations and the parameters they
   give), model_run.py (reading the model's outputs and its law figures), model_agreement.py and
   the entry point, model_bench.py. The model, model_law and log5_model benches at tt gave the same
   values.csv and the same tables in command.log before and after the split (``signoff sim`` at
   tt in a work tree of the commit before, extracted front end and core).

Logic and flow
--------------

Code before calibration
   During calibration the encoder counted the comparators' decisions on the reference, so ``code``
   read 15 for several cycles before ``cal_done`` rose (detector, tt), and an LED loop reading it
   would have acted on it. The encoder now takes ``cal_done`` and holds ``code`` at 0 until it
   rises. The logic bench checks the hold on every edge of calibration and after a reset mid-run.

Verilator's ``$sscanf`` count
   ``$sscanf`` returns -1 at the end of its input even after it has filled its fields, so its count
   cannot detect a garbled line of the model's parameter file. The model splits each line into
   words and checks the number itself.

Verilator and ``always @(real)`` at time 0
   Verilator runs an ``always @(iin)`` block once at time 0, before the model has read its
   parameters. The model ignores changes of ``iin`` until its file is loaded.

Warnings stop a Verilator ``--binary`` build
   A bare ``while ($fgets(...))`` failed the build on a width warning. The test is written
   ``!= 0``.

Stale output of a failed model run
   A parameter-file error stops a run at time 0, before the bench's own ``initial`` block, so an
   old output file survived a failed run. model_tb opens its output at elaboration, so a failed run
   leaves it empty.

ABC's clock period in the stock flow
   The flow passes the SDC's period to ABC as picoseconds, while sky130hd's Liberty counts in
   nanoseconds, so ABC aimed at a 1 ns clock. config.mk gives ``ABC_CLOCK_PERIOD_IN_PS`` itself.

Parasitics after ``extract_parasitics``
   OpenSTA still saw 537 drivers without parasitics after ``extract_parasitics`` in the same
   session. The flow script writes the SPEF and reads it back before timing.

Reset input without an input delay
   ``check_setup`` reported ``rst_n`` as an input with no input delay. It has an input delay of 0,
   and a 50 ns maximum delay stands in for the recovery check.

First code with cal_done
   cal_done rose on the edge that decided the last trim bit, and the encoder loaded a code only
   once cal_done was high, so code read 0 for one cycle with cal_done high. cal_done is now a
   register of the end of calibration, and the encoder loads whenever calibration is off, so the
   first real code comes on the edge where cal_done rises, 11 edges after release. The core's
   ramp and recovery post scripts had read cal_done at the first sample, which is now one edge
   early, and read it at the first decision instead.

Calibration held back by a power-up state
   The wake count and the sleep synchroniser took no reset, so that a reset could not cut a count
   short. At power-up either could hold any state: a count at 31 held calibration back for 31
   cycles, and a synchroniser that came up set reloaded the count with 16. The power-up test,
   which forces each of the 128 states of the two before reset asserts, read cal_done on edge 42
   at worst with the clock starting at reset release (125 states past the 11th edge) and on
   edge 22 with the clock running through the 20 us wait (9 states), for 15 and 31 comparators
   (Icarus, the RTL before the change). The other benches read 11 edges: Verilator starts every
   flop at 0, and in Icarus the unknown count took the decrement's else branch and became 0 on the
   first edge. Reset now clears the count, and clears the synchroniser while sleep is low, and the
   test reads the 11th edge from every state with either clock. A reset now ends a wake count in
   progress, so the reset wait runs from sleep's fall when a reset meets a wake.

   The synchroniser is set by sleep and cleared by reset, and yosys-slang takes no flop with both
   an asynchronous set and clear ("multiple asynchronous loads unsupported"), so the flow and the
   latch check read the RTL with Yosys's own reader, which maps it to two
   sky130_fd_sc_hd__dfbbp_1. The clear is ``rst_n || sleep`` so that set and clear never overlap
   and a sleep that falls in reset clears the synchroniser in simulation as in that cell; with
   ``negedge rst_n`` alone a simulation keeps it set until the next clock edge. The routed logic
   then read 46.57 ns of setup slack, 0.200 ns of hold slack, no route violation and 688 cells
   (712 before), and 46.45 ns, 0.194 ns, none and 1,346 cells (1,322) for 31 comparators
   (``make flow`` and ``make flow-log`` in the work tree).

The log5 variant
----------------

Trim bias line on 31 slices
   The log5 core hangs 31 slices' trim gates on vbt, 22,740 um2 against the 4-bit core's 12,180,
   behind the same 5 uA diode, so the line's time constant nearly doubles. On the log5 bench
   (front end extracted, log5 core schematic) vbt comes within 0.1 mV of its final value 13.7 us
   after the supply ramp at ss_cold (12.3 us at ff_hot), against 6.1 us on the 4-bit detector. It
   still settles inside the 20 us reset wait, and at release it is 0.001 mV off its final value.

Bias start-up bench on the 31-slice load
   A copy of bias_start with the log5 core as its load took 190 CPU-seconds at ss_cold (3,203 time
   points at reltol 1e-5 and a 20 ns step), three times the 4-bit bench. KLU and a 100 ns step
   brought it to 80 s with the same 13.76 us. The log5 bench already powers the whole variant up
   from zero with the same ramp and wait, and its own waveform gives 13.75 us at the same corner,
   so vbt's settling is taken there (``vbt_settle_us``, row ``bias_settle_log``) and the separate
   deck was dropped.

Control section and .param values
   The log5 deck first measured vbt's settling in its control section from the supply ramp's
   length, ``tramp``. ngspice's control section cannot read a netlist ``.param`` (``1e6*tramp`` and
   ``$&tramp`` both fail), and a ``.meas`` in the netlist leaves no vector there either. The deck
   now writes vbt into its waveform file and the post script measures the settling.

Records of 31 codes
   The record reader held every code to 0 to 15, so the log5 post script stopped at the first code
   of 16. The reader now takes the top code from its caller.

log5 bench's CPU time
   The first log5 walk took nine samples about each of its five transitions (45 in all, from -0.6
   to +0.6 local step) and ran 8.8 CPU-minutes at ss_cold (9,936 time points, about 150 a clock
   cycle at 53 ms a point on the 33-slice schematic). Five samples a transition (up at -0.3, 0 and
   +0.3, down at +0.15 and -0.15) cut it to 6.0 CPU-minutes (6,996 points). A transition more than
   0.3 step from the law then leaves the walk: at transition 1 or 31 the run fails, elsewhere the
   bracket reaches the next transition's samples and reads far over 0.5 step.

The variant's share of CI
   The variant's CI budget is at most 10 minutes and 30 CPU-minutes. ``signoff run
   signoff/log5.toml`` in the tree took 9.2 minutes and 55.7 CPU-minutes: the log5 bench about 7.4
   and log5_model about 7.5 CPU-minutes a run at three corners each, the 31-comparator flow about 4.
   Four cuts were made and kept: the walk from 45 samples to 25, log5_model's ramp at the trims that
   the logic found instead of a second calibration (about 10 CPU-minutes at ss_cold to 5.5), vbt's
   settling taken from the log5 bench's own power-up instead of a separate bias_start deck (190
   CPU-seconds at ss_cold), and the fault aimed at the tap check instead of three more log5 runs (18
   CPU-minutes). In the CI run of 94e661e the configuration took 7.3 minutes and about 39
   CPU-minutes. The wall time is within its budget, the CPU is not, and the miss stands in
   signoff/pending.

A walk sample on the law itself
   With one sample at the law, a transition that lies within a few hundredths of a step of it
   falls on either side by chance. At ss_cold the sample at transitions 16, 24 and 31 landed 0.16
   to 0.55 mV under the law, through the TIA's fitted transresistance, and took the low code, so
   those brackets became (0, +0.15) step and the figure 0.29 step, where tt reads 0.15. The figure
   stays an upper bound at the walk's spacing; the full detector puts every transition within
   0.003 step of the law at every corner (doc/log5.rst).

Linearity walk short of the log5 top
   The model's linearity bench walks 1/16 code past the top transition, enough for the 4-bit law,
   where an offset barely moves transition 15. On the log law it moves transition 31 by 0.118 step
   a mV like any other, and the first log5 model sweep left 15 of its 60 draws without a figure
   (transition 31 above the walk). The 31-comparator bench walks half a code past the top.

The sleep mode
--------------

Latches in evaluate with the clock stopped low
   The wake bench's first version stopped the clock low in sleep. The core's clock driver then
   holds every latch in evaluate with its preamp off: the latch nodes drift towards mid-rail and
   the buffers draw 0.27 to 0.42 mA at ff_hot (a transient of the front end and core schematics,
   and the wake bench on the extraction, 418 uA). Stopped high, the latches sit in precharge and
   the analog standby current reads 3.25 uA at ff_hot. The datasheet asks for the clock to stop
   high, and the fix, sleep gating the clock driver into precharge, needs a new core pin and waits
   for the core's redraw (pending row standby-clock-low).

Standby at ff_hot is the core's leakage
   With the clock stopped high, standby_ua reads 0.031 uA at tt and 3.25 uA at ff_hot on the
   4-bit variant (wake bench, extracted) and 4.52 uA at ff_hot on log5, against 0.5 uA. The front
   end draws under a nanoampere asleep (schematic transient at ff_hot); the rest is the off-state
   leakage of the core's minimum-length latch, buffer and clock-driver devices at 1.9 V and 70 C.
   An operating point of one slice and the clock driver on their schematics at ff_hot, with the
   bias lines as sleep leaves them and each part on its own supply, puts 90 nA in the latch, 54 nA
   in the trim DAC's steering, 18 nA in the input switches and 0.40 uA in the clock driver, about
   3.1 uA over 17 slices: no one device dominates. Two attempts are recorded here (the clock
   stopped low, then high). In the same operating point, with each of those supplies fed through
   an off high-threshold PMOS (pfet_01v8_hvt, W 2 and L 0.5, W 20 for the clock driver), the
   slice and the driver draw a few picoamperes, so the fix is a sleep switch in the core's supply
   for its latches, steering, input switches and clock driver. That is a study of the schematics
   only: the switch's drop under the latch's and the driver's peak currents is not simulated, and
   the core's layout has no split supply yet, so the row stands in signoff/pending until the core
   is redrawn.

Sleep cleared the last code before it was read
   The wake bench first raised sleep before the rising edge that registers the last decision
   before sleep, so the code went to 0 before the post script read it. Sleep now rises 0.95 period
   after that decision, past the edge.

A level jump within one period on the log5 variant
   The wake bench first took the top transition's samples one period after the last sample at
   transition 1, so the LED stepped from 94 mV to 1.41 V at the ladder input within a period. At
   ss_cold on log5 the TIA crossed transition 30 only 0.3 us before the deciding edge, and
   comparator 30, coming from 1.2 V below its threshold, decided low: wake_errors_log read 1
   (CI run of 1b408fe; the same on the schematics with the TIA before and after its output stage
   was mended, so the TIA change did not cause it). A jump of that size within one pulse is no LED
   pulse: the top's samples are now a pulse of their own, the LED dark for 1.7 us after the sample
   before them and lit 1.2 us before the first top decision, as the datasheet's rule asks; the two
   decisions in the gap are not judged. The post script's range of decisions had also left out the
   last sample, which it now judges. wake_log then reads no wrong decision at the three corners
   (``signoff sim`` of the work tree).

A sample past the TIA's swing before the wake
   At ss_cold the wake bench's first sample order came down from a quarter step above transition
   15 (1.62 V at the ladder input, past the TIA's swing at 1.7 V) to a lower sample; the TIA took
   more than a period to come down from the rail and one decision was wrong (extracted, ss_cold). The samples now only rise after the wake's staircase, and the samples
   about the top transition come last.

Planted faults
--------------

Miller capacitor a tenth of its size
   The first circuit slip tried for the TIA was its Miller capacitor drawn 2.22 um long instead of
   22.2 um. tia_loop on a patched copy gave 58.1, 61.8 and 58.4 deg at tt, ss_cold and ff_hot
   (62.4, 63.9 and 56.7 with the drawn size), all over the 50 deg row: the loop crosses over near
   2 MHz, set by Rf, Cf and the photodiode, far below the op-amp's own poles. It is not a fault
   that any row catches, so it was not kept.

Feedback resistor a tenth of its length
   The second slip tried, Rf drawn 44.19 um long, made tia_dc's swing measure fail ("found
   nothing") at every corner rather than print a low figure. The fault kept is the TIA's output
   load typed 36 um wide instead of 360 um, which tia_dc measures: tia_swing 1.24, 1.39 and
   1.08 V at tt, ss_cold and ff_hot (a patched copy, schematic), against 1.55 V.

Trim range with mismatch
   trim_range is judged in CI without mismatch (14.56 mV least at ss_cold against its 12 mV row).
   Over ``make model-sweeps`` the least trim range of a draw fell to 12.59 mV at ss_cold (seed 20),
   5 % above the row, while the largest untrimmed offset of any draw was 8 mV. The range still
   covers every draw's offsets; the margin of the row itself is small at ss_cold with mismatch.

Fencepost slip in the log5 ladder
   The log5 fault, the ladder's bars computed with r = 15^(1/31), moves transition 31 by about one
   local step. On a patched copy the log5 bench read transition_error_log 5.25 to 5.30 step and
   function_log 2 codes at ss_cold, and ladder_taps_log 0.97 step, at every corner. Rerunning the
   log5 bench at three corners would add 18 CPU-minutes to CI, so the CI fault is aimed at the short
   ladder_tap_error_log row, and the log5 bench's catch stays a record (doc/log5.rst).

Wake count cut to one cycle
   The sleep mode's planted fault loads the wake count with 1 rather than WAKE, so ready rises on
   the fourth rising edge after sleep falls, while vbt is still some 0.2 V off. The wake bench
   catches it at every corner: vbt_at_ready 185 to 216 mV against 0.5 (CI run of d678c49, extracted
   front end and core). wake_cycles catches it too (4 against 20, with vbt_at_ready 197 mV, on the
   schematics at tt with the first drawn front end, ``signoff sim`` of a patched copy); the fault
   entry names vbt_at_ready, the row that says why an early flag is wrong.
