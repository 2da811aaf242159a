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

.ends core
