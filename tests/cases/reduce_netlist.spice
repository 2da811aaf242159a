* reduce test netlist, written by hand
.subckt pair a b g vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=2 l=0.5
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=10 pd=20 as=30 ps=40 w=2 l=0.5
X2 b g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=2 l=0.5
X3 a vdd vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=2 l=0.5
X4 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=4 l=0.5
X5 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=8 l=0.5 nf=4
X6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=2 l=10
X7 a vss sky130_fd_pr__cap_mim_m3_1 l=9 w=9
C0 a b 1.5e-15
C1 b a 0.5e-15
C2 a g 0.05e-15
C3 a vdd 0.01e-15
C4 g vss 0.2e-15
.ends
