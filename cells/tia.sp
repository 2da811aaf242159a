* boaflash TIA: 144 kOhm resistive feedback around a two-stage Miller op-amp

* op-amp: inm is the summing node, inp sits at vss
.subckt tia_amp inm inp out vbp vbpc vdd vss

* tail, 20 uA in 5 um fingers like the vbp reference
xm1 tail1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm2 tail vbpc tail1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* input pair, n-well on its source; wide so that Vsg stays near 1 V at ss_cold.
* 400 um2 a side for 0.41 mV of Vt mismatch sigma, at W/L = 100 so it stays near weak inversion
* (gm/Id 17). Its 1.6 pF of gate capacitance is small beside the 10 pF photodiode.
xm3 d1 inm tail tail sky130_fd_pr__pfet_01v8 w=200 l=2 nf=20 ad=29.0 as=31.9 pd=205.8 ps=226.38
xm4 n1 inp tail tail sky130_fd_pr__pfet_01v8 w=200 l=2 nf=20 ad=29.0 as=31.9 pd=205.8 ps=226.38

* mirror load, 10 um fingers like the output device. 80 um2 a side at L = 4 for 0.53 mV of Vt
* mismatch sigma, 0.45 mV at the input (gm/Id 14 against the pair's 17). It sits 0.1 V above the
* output device's gate, which costs 0.25 to 0.4 mV of systematic offset.
xm5 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm6 n1 d1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* output NMOS in weak inversion, saturated down to 90 mV
xm7 out n1 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* The load runs in weak inversion from its own gate line, because a source on vbp would be
* in triode at 1.62 V out on 1.7 V and take the loop gain with it.
xm8 out vl vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02

* load bias: 2.5 uA from vbp, 1.25 uA into the load's diode, 45 uA in the load
xm9 b1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm10 b2 vbpc b1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm11 b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xm12 vl b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 vl vl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Miller compensation, 0.8 pF. The nulling resistor (about 10 kOhm) puts its zero near the second
* pole instead of far beyond it, which buys 2 deg at ff_hot.
xrz n1 nz vss sky130_fd_pr__res_high_po w=1 l=30
xcc nz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends tia_amp

* feedback: Rf 144 kOhm (443 squares), Cf 1.3 pF. Cf sets the feedback zero, which costs the loop
* most of its phase at ff_hot; 1.3 pF against 1.0 pF gives 8 deg there for an RfCf of 190 ns.
.subckt tia_fb in out vss
xrf out in vss sky130_fd_pr__res_high_po w=1 l=441.9
xcf in out sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
.ends tia_fb

.subckt tia in amp_out out vbp vbpc vdd vss
xamp in vss amp_out vbp vbpc vdd vss tia_amp
xfb in out vss tia_fb
.ends tia
