* trimdac: binary-weighted PMOS trim currents steered into the preamp loads
.subckt trimdac t0 t1 t2 t3 t4 half outp outn vbt vdd vss

* unit sources, W 2 L 10 per finger
* One finger is one unit. Bit k is one device of 2^k fingers, so its mismatch is that of its
* 2^k units together.
xm_u0 s0 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_u1 s1 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm_u2 s2 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=10 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm_u3 s3 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=10 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xm_u4 s4 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=10 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* half cell, two units in series
xm_h1 sh1 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_h2 sh vbt sh1 vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering: a set bit feeds outn and raises the threshold
x0 t0 s0 outp outn vdd vss trimdac_steer
x1 t1 s1 outp outn vdd vss trimdac_steer
x2 t2 s2 outp outn vdd vss trimdac_steer
x3 t3 s3 outp outn vdd vss trimdac_steer
x4 t4 s4 outp outn vdd vss trimdac_steer

* half = 1 feeds outp and lowers the threshold
xh half sh outn outp vdd vss trimdac_steer
.ends trimdac

* one steering cell: on = 1 sends src to on_side
* The off switch takes on from the logic and the on switch its local complement, so both are open
* for one inverter delay when on rises and src lifts briefly. The trim has half a clock period to
* settle after it.
.subckt trimdac_steer on src off_side on_side vdd vss
xm_n1 onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_p1 onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_son on_side onb src vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_soff off_side on src vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trimdac_steer
