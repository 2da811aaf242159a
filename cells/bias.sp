* boaflash bias: gate lines from the 10 uA master current
.subckt bias iref vbp vbpc vbn vbt sleep awake vdd vss

* Every ratio here is made of equal fingers, because the kit's current per um moves by
* 15 % or more between a 2.5 um and a 10 um finger. NMOS fingers are 2.5 um.
* master, 1 uA/um at L = 2. Its gate sits on the mirror line behind the sleep switch, so that
* in sleep the pin can be clamped to vdd while the device stays off.
xm1 iref mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

* vbp reference: 5 uA through a low-voltage cascode, 0.5 uA/um in 5 um fingers
xm2 vbp mirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xm3 x1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm4 vbp vbpc x1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* vbpc: 2.5 uA in a narrow diode leaves 0.25 to 0.29 V across the main device
xm5 vbpc mirror vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm6 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbn: 2.5 uA from a vbp source, so the bench pin does not carry the line
xm7 x2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm8 vbn vbpc x2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm9 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* vbt: 5 uA into nf trim units of 2 um by 10 um, so Iu = 5 uA / nf (22 nA at nf = 228).
* The leg is sized for 31 slices, so one front end serves either core; the wide diode holds
* the line's time constant near 1 us against its trim gates.
xm10 vbt mirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xm11 vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=456 l=10 nf=228 ad=66.12 as=66.41 pd=520.42 ps=522.74

* sleep: the mirror line to vss behind an open switch, the pin clamped to vdd
* The switch closes the master's diode loop and carries only gate current, so it drops nothing and
* moves no mirror. At ss_cold it passes the 0.8 V line with about 0.1 V of overdrive, near 10 kOhm,
* a pole far above the line's own.
xs1 iref awake mirror vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xs2 mirror sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The clamp returns an outside master current to vdd, 10 uA at under 0.15 V.
xs3 iref awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 vbp awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 vbpc awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6 vbt awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7 vbn sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wake kick on vbt: twelve copies of the vbt sink, 60 uA, for about 5 us after sleep falls.
* A copy of the sink cannot pull the line further than the diode's voltage at 13 times its
* current; from there the diode pulls the line back up fast, while a line left above its value
* would creep down on 5 uA.
xk1 vbt kick kd vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xk2 kd mirror vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=24 ad=8.7 as=9.425 pd=66.96 ps=72.54

* kick timer: five sink fingers in series, 0.5 uA, discharge 2 pF from vdd to the inverter's
* threshold, 5.3 us at tt. The capacitor hangs from vdd, so that at power-up the timer rises with
* the supply and the kick also brings vbt down when the bias first starts.
xt1 timer awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2 timer mirror t1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xt3 t1 mirror t2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xt4 t2 mirror t3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xt5 t3 mirror t4 vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xt6 t4 mirror vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xt7 timer vdd sky130_fd_pr__cap_mim_m3_1 w=56 l=18
* Long devices keep the crossing current down while the timer ramps through the threshold.
xt8 done timer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt9 done timer vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* kick = not (sleep or done)
xt10 k1 sleep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt11 kick done k1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt12 kick sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt13 kick done vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
