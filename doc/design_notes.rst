Design notes
============

Each design failure met while building boaflash, with its cause and its fix. Figures name the run
that made them. All of them come from the schematic.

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

Benches and tools
-----------------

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
