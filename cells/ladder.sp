* boaflash reference ladder: sixteen equal res_high_po segments, tap n has 16-n below it
.subckt ladder in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss
* segments of 20.0 kOhm (w 1 um, 61 squares; 0.26 % sigma each), 320 kOhm in all
xr16 in tap1 vss sky130_fd_pr__res_high_po w=1 l=60.5
xr15 tap1 tap2 vss sky130_fd_pr__res_high_po w=1 l=60.5
xr14 tap2 tap3 vss sky130_fd_pr__res_high_po w=1 l=60.5
xr13 tap3 tap4 vss sky130_fd_pr__res_high_po w=1 l=60.5
xr12 tap4 tap5 vss sky130_fd_pr__res_high_po w=1 l=60.5
xr11 tap5 tap6 vss sky130_fd_pr__res_high_po w=1 l=60.5
xr10 tap6 tap7 vss sky130_fd_pr__res_high_po w=1 l=60.5
xr9 tap7 tap8 vss sky130_fd_pr__res_high_po w=1 l=60.5
xr8 tap8 tap9 vss sky130_fd_pr__res_high_po w=1 l=60.5
xr7 tap9 tap10 vss sky130_fd_pr__res_high_po w=1 l=60.5
xr6 tap10 tap11 vss sky130_fd_pr__res_high_po w=1 l=60.5
xr5 tap11 tap12 vss sky130_fd_pr__res_high_po w=1 l=60.5
xr4 tap12 tap13 vss sky130_fd_pr__res_high_po w=1 l=60.5
xr3 tap13 tap14 vss sky130_fd_pr__res_high_po w=1 l=60.5
xr2 tap14 tap15 vss sky130_fd_pr__res_high_po w=1 l=60.5
xr1 tap15 vss vss sky130_fd_pr__res_high_po w=1 l=60.5

* end dummies, shorted to vss
xrd0 vss vss vss sky130_fd_pr__res_high_po w=1 l=60.5
xrd17 vss vss vss sky130_fd_pr__res_high_po w=1 l=60.5
.ends ladder
