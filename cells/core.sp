* boaflash comparator core: ladder, fifteen slices between two dummies, clock driver
* Supplies and bias lines come before the trims and outputs on purpose: ngspice reads a
* subcircuit call's nodes from the hundredth on as parameters, and renames any that shares a
* .param's name (vdd), which silently disconnects it.
.subckt core in vref vcal cal half clk vbp vbpc vbn vbt vdd vss
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44
+ trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15

* ladder
xladder in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder

* clock driver, clkl = not clk; sized for 17 latch clocks plus the line
xclk1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2n clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclk2p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclk3n clkl clkd vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xclk3p clkl clkd vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* live slices, comparator n on tap n
xs1 tap1 vref vcal cal half clkl trim0 trim1 trim2 trim3 trim4 out1 vbp vbpc vbn vbt vdd vss slice
xs2 tap2 vref vcal cal half clkl trim5 trim6 trim7 trim8 trim9 out2 vbp vbpc vbn vbt vdd vss slice
xs3 tap3 vref vcal cal half clkl trim10 trim11 trim12 trim13 trim14 out3 vbp vbpc vbn vbt vdd vss slice
xs4 tap4 vref vcal cal half clkl trim15 trim16 trim17 trim18 trim19 out4 vbp vbpc vbn vbt vdd vss slice
xs5 tap5 vref vcal cal half clkl trim20 trim21 trim22 trim23 trim24 out5 vbp vbpc vbn vbt vdd vss slice
xs6 tap6 vref vcal cal half clkl trim25 trim26 trim27 trim28 trim29 out6 vbp vbpc vbn vbt vdd vss slice
xs7 tap7 vref vcal cal half clkl trim30 trim31 trim32 trim33 trim34 out7 vbp vbpc vbn vbt vdd vss slice
xs8 tap8 vref vcal cal half clkl trim35 trim36 trim37 trim38 trim39 out8 vbp vbpc vbn vbt vdd vss slice
xs9 tap9 vref vcal cal half clkl trim40 trim41 trim42 trim43 trim44 out9 vbp vbpc vbn vbt vdd vss slice
xs10 tap10 vref vcal cal half clkl trim45 trim46 trim47 trim48 trim49 out10 vbp vbpc vbn vbt vdd vss slice
xs11 tap11 vref vcal cal half clkl trim50 trim51 trim52 trim53 trim54 out11 vbp vbpc vbn vbt vdd vss slice
xs12 tap12 vref vcal cal half clkl trim55 trim56 trim57 trim58 trim59 out12 vbp vbpc vbn vbt vdd vss slice
xs13 tap13 vref vcal cal half clkl trim60 trim61 trim62 trim63 trim64 out13 vbp vbpc vbn vbt vdd vss slice
xs14 tap14 vref vcal cal half clkl trim65 trim66 trim67 trim68 trim69 out14 vbp vbpc vbn vbt vdd vss slice
xs15 tap15 vref vcal cal half clkl trim70 trim71 trim72 trim73 trim74 out15 vbp vbpc vbn vbt vdd vss slice

* end dummies: inputs at vss, sources off, clock held in precharge
xsd0 vss vss vss vss vss vss vss vss vss vss vss outd0 vdd vdd vss vdd vdd vss slice
xsd16 vss vss vss vss vss vss vss vss vss vss vss outd16 vdd vdd vss vdd vdd vss slice

* wire loads until the core is drawn: about 0.15 fF/um over a 430 um run of 17 slice
* pitches for the lines that cross the array, 10 fF for a tap or a trim bit, 20 fF for an output
cw_clkl clkl vss 65f
cw_vref vref vss 65f
cw_vcal vcal vss 65f
cw_cal cal vss 65f
cw_half half vss 65f
cw_vbp vbp vss 65f
cw_vbpc vbpc vss 65f
cw_vbn vbn vss 65f
cw_vbt vbt vss 65f
cw_tap1 tap1 vss 10f
cw_tap2 tap2 vss 10f
cw_tap3 tap3 vss 10f
cw_tap4 tap4 vss 10f
cw_tap5 tap5 vss 10f
cw_tap6 tap6 vss 10f
cw_tap7 tap7 vss 10f
cw_tap8 tap8 vss 10f
cw_tap9 tap9 vss 10f
cw_tap10 tap10 vss 10f
cw_tap11 tap11 vss 10f
cw_tap12 tap12 vss 10f
cw_tap13 tap13 vss 10f
cw_tap14 tap14 vss 10f
cw_tap15 tap15 vss 10f
cw_out1 out1 vss 20f
cw_out2 out2 vss 20f
cw_out3 out3 vss 20f
cw_out4 out4 vss 20f
cw_out5 out5 vss 20f
cw_out6 out6 vss 20f
cw_out7 out7 vss 20f
cw_out8 out8 vss 20f
cw_out9 out9 vss 20f
cw_out10 out10 vss 20f
cw_out11 out11 vss 20f
cw_out12 out12 vss 20f
cw_out13 out13 vss 20f
cw_out14 out14 vss 20f
cw_out15 out15 vss 20f
cw_trim0 trim0 vss 10f
cw_trim1 trim1 vss 10f
cw_trim2 trim2 vss 10f
cw_trim3 trim3 vss 10f
cw_trim4 trim4 vss 10f
cw_trim5 trim5 vss 10f
cw_trim6 trim6 vss 10f
cw_trim7 trim7 vss 10f
cw_trim8 trim8 vss 10f
cw_trim9 trim9 vss 10f
cw_trim10 trim10 vss 10f
cw_trim11 trim11 vss 10f
cw_trim12 trim12 vss 10f
cw_trim13 trim13 vss 10f
cw_trim14 trim14 vss 10f
cw_trim15 trim15 vss 10f
cw_trim16 trim16 vss 10f
cw_trim17 trim17 vss 10f
cw_trim18 trim18 vss 10f
cw_trim19 trim19 vss 10f
cw_trim20 trim20 vss 10f
cw_trim21 trim21 vss 10f
cw_trim22 trim22 vss 10f
cw_trim23 trim23 vss 10f
cw_trim24 trim24 vss 10f
cw_trim25 trim25 vss 10f
cw_trim26 trim26 vss 10f
cw_trim27 trim27 vss 10f
cw_trim28 trim28 vss 10f
cw_trim29 trim29 vss 10f
cw_trim30 trim30 vss 10f
cw_trim31 trim31 vss 10f
cw_trim32 trim32 vss 10f
cw_trim33 trim33 vss 10f
cw_trim34 trim34 vss 10f
cw_trim35 trim35 vss 10f
cw_trim36 trim36 vss 10f
cw_trim37 trim37 vss 10f
cw_trim38 trim38 vss 10f
cw_trim39 trim39 vss 10f
cw_trim40 trim40 vss 10f
cw_trim41 trim41 vss 10f
cw_trim42 trim42 vss 10f
cw_trim43 trim43 vss 10f
cw_trim44 trim44 vss 10f
cw_trim45 trim45 vss 10f
cw_trim46 trim46 vss 10f
cw_trim47 trim47 vss 10f
cw_trim48 trim48 vss 10f
cw_trim49 trim49 vss 10f
cw_trim50 trim50 vss 10f
cw_trim51 trim51 vss 10f
cw_trim52 trim52 vss 10f
cw_trim53 trim53 vss 10f
cw_trim54 trim54 vss 10f
cw_trim55 trim55 vss 10f
cw_trim56 trim56 vss 10f
cw_trim57 trim57 vss 10f
cw_trim58 trim58 vss 10f
cw_trim59 trim59 vss 10f
cw_trim60 trim60 vss 10f
cw_trim61 trim61 vss 10f
cw_trim62 trim62 vss 10f
cw_trim63 trim63 vss 10f
cw_trim64 trim64 vss 10f
cw_trim65 trim65 vss 10f
cw_trim66 trim66 vss 10f
cw_trim67 trim67 vss 10f
cw_trim68 trim68 vss 10f
cw_trim69 trim69 vss 10f
cw_trim70 trim70 vss 10f
cw_trim71 trim71 vss 10f
cw_trim72 trim72 vss 10f
cw_trim73 trim73 vss 10f
cw_trim74 trim74 vss 10f
.ends core
