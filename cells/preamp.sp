* preamp: PMOS pair into diode loads with bleeders
.subckt preamp inp inn outp outn vbp vbpc vbn vdd vss

* tail 5 uA, low-voltage cascode
xm_tail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_casc src vbpc tail vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, own well on src
* 60 um2 each for 1.1 mV sigma; gm about 43 uS at tt (gm/Id near 17)
xm_inp outn inp src src sky130_fd_pr__pfet_01v8 w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm_inn outp inn src src sky130_fd_pr__pfet_01v8 w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* diode loads at 1.35 uA
* W 2 rather than 1 keeps the drains low enough for the pair when a fast PMOS runs hot with
* slow NMOS loads: fs at 1.7 V and 70 C left the pair 93 mV of Vsd at W 1, and 132 mV on the
* extracted core at W 1.5.
xm_dp outp outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_dn outn outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bleeders, 1.5 uA each
* They take about half of the 2.85 uA that reaches each load (branch plus half the trim
* current), so the diodes keep 1.35 uA. Stronger bleeders let a moderate overdrive starve a
* diode, and its drain then comes back too slowly for the next decision.
xm_bp outp vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm_bn outn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58

* output pole
* Kept below the 10 MHz of the plan, because the bleeders' noise over a 10 MHz band took the
* input-referred noise past 0.15 mV rms at ff_hot.
xc_p outp vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xc_n outn vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
.ends preamp
