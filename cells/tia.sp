* boaflash TIA: 144 kOhm resistive feedback around a two-stage Miller op-amp

* op-amp: inm is the summing node, inp sits at vss
.subckt tia_amp inm inp out vbp vbpc awake vdd vss

* tail, 20 uA in 5 um fingers like the vbp reference
xm1 tail1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm2 tail vbpc tail1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* input pair, n-well on its source; wide so that Vsg stays near 1 V at ss_cold.
* 600 um2 a side at W/L = 150, near weak inversion (gm/Id 17): at 400 um2 the pair's Vt mismatch
* was more than half the offset's variance. Its 2.4 pF of gate capacitance costs 2 deg at ff_hot.
xm3 d1 inm tail tail sky130_fd_pr__pfet_01v8 w=300 l=2 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
xm4 n1 inp tail tail sky130_fd_pr__pfet_01v8 w=300 l=2 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28

* mirror load, 10 um fingers like the output device. 120 um2 a side at L = 6: the longer channel
* lowers gm/Id as well as the Vt mismatch, and its pole costs 3 deg at ff_hot.
xm5 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=6 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm6 n1 d1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=6 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* output NMOS at 1.1 uA/um, so that its gate sits within 25 mV of the mirror's diode at every
* corner and the mirror's drains match: at 160 um it stood 0.1 V lower, a systematic offset of
* -1.5 to -3 nA. It is in triode at the bottom of the range (85 to 110 mV out at 0.67 uA), where
* the loop gain is still 54 dB or more. Its smaller gate gives 2.5 deg at ss_hot (10 uA).
xm7 out n1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* The load runs in weak inversion from its own gate line, because a source on vbp would be
* in triode at 1.62 V out on 1.7 V and take the loop gain with it.
xm8 out vl vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02

* load bias: 2.5 uA from vbp, 1.25 uA into the load's diode, 45 uA in the load
xm9 b1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm10 b2 vbpc b1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm11 b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xm12 vl b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 vl vl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sleep: the load's line to vdd, since its diode alone would leave the load conducting
xm14 vl awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller compensation, 0.8 pF. The nulling resistor (about 20 kOhm) puts its zero near 10 MHz:
* against 10 kOhm it gives 5 deg at ff_hot and 3.5 deg at ss_hot, with no closed-loop peaking.
xrz n1 nz vss sky130_fd_pr__res_high_po w=1 l=60
xcc nz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends tia_amp

* feedback: Rf 144 kOhm (443 squares), Cf 1.3 pF. Cf sets the feedback zero, which costs the loop
* most of its phase at ff_hot; 1.3 pF against 1.0 pF gives 8 deg there for an RfCf of 190 ns.
.subckt tia_fb in out vss
xrf out in vss sky130_fd_pr__res_high_po w=1 l=441.9
xcf in out sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
.ends tia_fb

.subckt tia in amp_out out vbp vbpc awake vdd vss
xamp in vss amp_out vbp vbpc awake vdd vss tia_amp
xfb in out vss tia_fb
.ends tia
