* slice: one comparator with its input switch and trim
.subckt slice tap vref vcal cal half clkl t0 t1 t2 t3 t4 out vbp vbpc vbn vbt vdd vss

* cal buffers
xm_c1n calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_c1p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_c2n calt calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_c2p calt calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* input switch: tap when cal = 0, vcal when cal = 1
xm_tn tap calb inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tp tap calt inp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_vn vcal calt inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_vp vcal calb inp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vref path, always on, the same gate as the tap side
xm_rn vref vdd inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rp vref vss inn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpre inp inn pp pn vbp vbpc vbn vdd vss preamp
xtrim t0 t1 t2 t3 t4 half pp pn vbt vdd vss trimdac
xlat pp pn clkl out vdd vss latch
.ends slice
