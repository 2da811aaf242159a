* boaflash TIA: 144 kOhm resistive feedback around a two-stage Miller op-amp

* op-amp: inm is the summing node, inp sits at vss
.subckt tia_amp inm inp out vbp vbpc vdd vss

* tail, 20 uA in 5 um fingers like the vbp reference
xm1 tail1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm2 tail vbpc tail1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* input pair, n-well on its source; wide so that Vsg stays near 1 V at ss_cold
xm3 d1 inm tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm4 n1 inp tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* mirror load, same fingers as the output device
xm5 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm6 n1 d1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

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

* Miller compensation with nulling resistor
xrz n1 nz vss sky130_fd_pr__res_high_po w=1 l=5
xcc nz out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* wire loads
cw_tail tail vss 30f
cw_n1 n1 vss 10f
cw_out out vss 20f
.ends tia_amp

* feedback: Rf 144 kOhm (443 squares), Cf 1.0 pF
.subckt tia_fb in out vss
xrf out in vss sky130_fd_pr__res_high_po w=1 l=441.9
xcf in out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cw_in in vss 20f
.ends tia_fb

.subckt tia in out vbp vbpc vdd vss
xamp in vss out vbp vbpc vdd vss tia_amp
xfb in out vss tia_fb
.ends tia
