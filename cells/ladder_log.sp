* boaflash log5 reference ladder: tap n at 90 mV / (96 mV x 15^((n - 1)/30)) of the input
.subckt ladder_log in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vss
* 320 kOhm in all, as the 4-bit ladder, so the TIA sees the same load: 20 kOhm at each end and 30
* segments between taps falling by r = 15^(1/30) from 25.894 to 1.889 kOhm. Every bar is w 1 um,
* and its length holds the kit's one head of 299.5 ohm (345.8 ohm um over w + 0.156) and the body's
* 0.247 um of end length: l = (R - 299.5) x 0.999 / 324.5 - 0.247, on the 5 nm grid. Whole numbers
* of one unit bar would need a unit of 250 ohm or less to keep the taps' rounding under 0.05 step;
* these lengths leave under 0.001 step. The head has no temperature coefficient and moves 1.3 %
* less than the body with the passives' corner, which the short bars feel most (ladder_taps_log).
* The smallest bar (4.65 um) mismatches by about 1 % sigma.
xr32 in tap1 vss sky130_fd_pr__res_high_po w=1 l=60.4
xr31 tap1 tap2 vss sky130_fd_pr__res_high_po w=1 l=78.55
xr30 tap2 tap3 vss sky130_fd_pr__res_high_po w=1 l=71.665
xr29 tap3 tap4 vss sky130_fd_pr__res_high_po w=1 l=65.38
xr28 tap4 tap5 vss sky130_fd_pr__res_high_po w=1 l=59.635
xr27 tap5 tap6 vss sky130_fd_pr__res_high_po w=1 l=54.39
xr26 tap6 tap7 vss sky130_fd_pr__res_high_po w=1 l=49.595
xr25 tap7 tap8 vss sky130_fd_pr__res_high_po w=1 l=45.21
xr24 tap8 tap9 vss sky130_fd_pr__res_high_po w=1 l=41.21
xr23 tap9 tap10 vss sky130_fd_pr__res_high_po w=1 l=37.55
xr22 tap10 tap11 vss sky130_fd_pr__res_high_po w=1 l=34.21
xr21 tap11 tap12 vss sky130_fd_pr__res_high_po w=1 l=31.155
xr20 tap12 tap13 vss sky130_fd_pr__res_high_po w=1 l=28.365
xr19 tap13 tap14 vss sky130_fd_pr__res_high_po w=1 l=25.815
xr18 tap14 tap15 vss sky130_fd_pr__res_high_po w=1 l=23.485
xr17 tap15 tap16 vss sky130_fd_pr__res_high_po w=1 l=21.36
xr16 tap16 tap17 vss sky130_fd_pr__res_high_po w=1 l=19.415
xr15 tap17 tap18 vss sky130_fd_pr__res_high_po w=1 l=17.635
xr14 tap18 tap19 vss sky130_fd_pr__res_high_po w=1 l=16.015
xr13 tap19 tap20 vss sky130_fd_pr__res_high_po w=1 l=14.53
xr12 tap20 tap21 vss sky130_fd_pr__res_high_po w=1 l=13.175
xr11 tap21 tap22 vss sky130_fd_pr__res_high_po w=1 l=11.94
xr10 tap22 tap23 vss sky130_fd_pr__res_high_po w=1 l=10.805
xr9 tap23 tap24 vss sky130_fd_pr__res_high_po w=1 l=9.775
xr8 tap24 tap25 vss sky130_fd_pr__res_high_po w=1 l=8.83
xr7 tap25 tap26 vss sky130_fd_pr__res_high_po w=1 l=7.965
xr6 tap26 tap27 vss sky130_fd_pr__res_high_po w=1 l=7.175
xr5 tap27 tap28 vss sky130_fd_pr__res_high_po w=1 l=6.455
xr4 tap28 tap29 vss sky130_fd_pr__res_high_po w=1 l=5.8
xr3 tap29 tap30 vss sky130_fd_pr__res_high_po w=1 l=5.195
xr2 tap30 tap31 vss sky130_fd_pr__res_high_po w=1 l=4.65
* Until the core is drawn its bottom is vss here. Drawn, it returns to where vss enters the core
* on its own line, budgeted at 0.18 mV (0.02 step at the top transitions, 0.09 to 0.11 step a mV).
xr1 tap31 vss vss sky130_fd_pr__res_high_po w=1 l=60.4

* end dummies, shorted to vss
xrd0 vss vss vss sky130_fd_pr__res_high_po w=1 l=60.4
xrd33 vss vss vss sky130_fd_pr__res_high_po w=1 l=60.4
.ends ladder_log
