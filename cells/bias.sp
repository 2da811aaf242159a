* boaflash bias: gate lines from the 10 uA master current
.subckt bias iref vbp vbpc vbn vbt vdd vss

* Every ratio here is made of equal fingers, because the kit's current per um moves by
* 15 % or more between a 2.5 um and a 10 um finger. NMOS fingers are 2.5 um.
* master, 1 uA/um at L = 2
xm1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

* vbp reference: 5 uA through a low-voltage cascode, 0.5 uA/um in 5 um fingers
xm2 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xm3 x1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm4 vbp vbpc x1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* vbpc: 2.5 uA in a narrow diode leaves 0.25 to 0.29 V across the main device
xm5 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm6 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbn: 2.5 uA from a vbp source, so the bench pin does not carry the line
xm7 x2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm8 vbn vbpc x2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm9 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* vbt: 5 uA into nf trim units of 2 um by 10 um, so Iu = 5 uA / nf (22 nA at nf = 228).
* The leg is sized for 31 slices, so one front end serves either core; the wide diode holds
* the line's time constant near 1 us against its trim gates.
xm10 vbt iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xm11 vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=456 l=10 nf=228 ad=66.12 as=66.41 pd=520.42 ps=522.74
.ends bias
