* boaflash log5 comparator core: geometric ladder, 31 slices between two dummies, clock driver
* Supplies and bias lines come before the trims and outputs, as in the 4-bit core, so that no
* node that shares a .param's name (vdd) sits late in a long call.
.subckt core_log in vref vcal cal half clk vbp vbpc vbn vbt vdd vss
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44
+ trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74
+ trim75 trim76 trim77 trim78 trim79 trim80 trim81 trim82 trim83 trim84 trim85 trim86 trim87 trim88 trim89
+ trim90 trim91 trim92 trim93 trim94 trim95 trim96 trim97 trim98 trim99 trim100 trim101 trim102 trim103 trim104
+ trim105 trim106 trim107 trim108 trim109 trim110 trim111 trim112 trim113 trim114 trim115 trim116 trim117 trim118 trim119
+ trim120 trim121 trim122 trim123 trim124 trim125 trim126 trim127 trim128 trim129 trim130 trim131 trim132 trim133 trim134
+ trim135 trim136 trim137 trim138 trim139 trim140 trim141 trim142 trim143 trim144 trim145 trim146 trim147 trim148 trim149
+ trim150 trim151 trim152 trim153 trim154
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 out16
+ out17 out18 out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29 out30 out31

* ladder
xladder in
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vss
+ ladder_log

* clock driver, clkl = not clk; the 4-bit core's, now driving 33 latch clocks and twice the line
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
xs16 tap16 vref vcal cal half clkl trim75 trim76 trim77 trim78 trim79 out16 vbp vbpc vbn vbt vdd vss slice
xs17 tap17 vref vcal cal half clkl trim80 trim81 trim82 trim83 trim84 out17 vbp vbpc vbn vbt vdd vss slice
xs18 tap18 vref vcal cal half clkl trim85 trim86 trim87 trim88 trim89 out18 vbp vbpc vbn vbt vdd vss slice
xs19 tap19 vref vcal cal half clkl trim90 trim91 trim92 trim93 trim94 out19 vbp vbpc vbn vbt vdd vss slice
xs20 tap20 vref vcal cal half clkl trim95 trim96 trim97 trim98 trim99 out20 vbp vbpc vbn vbt vdd vss slice
xs21 tap21 vref vcal cal half clkl trim100 trim101 trim102 trim103 trim104 out21 vbp vbpc vbn vbt vdd vss slice
xs22 tap22 vref vcal cal half clkl trim105 trim106 trim107 trim108 trim109 out22 vbp vbpc vbn vbt vdd vss slice
xs23 tap23 vref vcal cal half clkl trim110 trim111 trim112 trim113 trim114 out23 vbp vbpc vbn vbt vdd vss slice
xs24 tap24 vref vcal cal half clkl trim115 trim116 trim117 trim118 trim119 out24 vbp vbpc vbn vbt vdd vss slice
xs25 tap25 vref vcal cal half clkl trim120 trim121 trim122 trim123 trim124 out25 vbp vbpc vbn vbt vdd vss slice
xs26 tap26 vref vcal cal half clkl trim125 trim126 trim127 trim128 trim129 out26 vbp vbpc vbn vbt vdd vss slice
xs27 tap27 vref vcal cal half clkl trim130 trim131 trim132 trim133 trim134 out27 vbp vbpc vbn vbt vdd vss slice
xs28 tap28 vref vcal cal half clkl trim135 trim136 trim137 trim138 trim139 out28 vbp vbpc vbn vbt vdd vss slice
xs29 tap29 vref vcal cal half clkl trim140 trim141 trim142 trim143 trim144 out29 vbp vbpc vbn vbt vdd vss slice
xs30 tap30 vref vcal cal half clkl trim145 trim146 trim147 trim148 trim149 out30 vbp vbpc vbn vbt vdd vss slice
xs31 tap31 vref vcal cal half clkl trim150 trim151 trim152 trim153 trim154 out31 vbp vbpc vbn vbt vdd vss slice

* end dummies: inputs at vss, sources off, clock held in precharge
xsd0 vss vss vss vss vss vss vss vss vss vss vss outd0 vdd vdd vss vdd vdd vss slice
xsd32 vss vss vss vss vss vss vss vss vss vss vss outd32 vdd vdd vss vdd vdd vss slice

* Wire loads until this core is drawn: each tap as the drawn 4-bit core's (21 to 22.5 fF), and
* each strap as the 4-bit core's extraction scaled by 31/15 live slices along it.
cw_tap1 tap1 vss 22f
cw_tap2 tap2 vss 22f
cw_tap3 tap3 vss 22f
cw_tap4 tap4 vss 22f
cw_tap5 tap5 vss 22f
cw_tap6 tap6 vss 22f
cw_tap7 tap7 vss 22f
cw_tap8 tap8 vss 22f
cw_tap9 tap9 vss 22f
cw_tap10 tap10 vss 22f
cw_tap11 tap11 vss 22f
cw_tap12 tap12 vss 22f
cw_tap13 tap13 vss 22f
cw_tap14 tap14 vss 22f
cw_tap15 tap15 vss 22f
cw_tap16 tap16 vss 22f
cw_tap17 tap17 vss 22f
cw_tap18 tap18 vss 22f
cw_tap19 tap19 vss 22f
cw_tap20 tap20 vss 22f
cw_tap21 tap21 vss 22f
cw_tap22 tap22 vss 22f
cw_tap23 tap23 vss 22f
cw_tap24 tap24 vss 22f
cw_tap25 tap25 vss 22f
cw_tap26 tap26 vss 22f
cw_tap27 tap27 vss 22f
cw_tap28 tap28 vss 22f
cw_tap29 tap29 vss 22f
cw_tap30 tap30 vss 22f
cw_tap31 tap31 vss 22f
cw_vref vref vss 199f
cw_vcal vcal vss 157f
cw_cal cal vss 216f
cw_half half vss 130f
cw_clkl clkl vss 299f
cw_vbp vbp vss 200f
cw_vbpc vbpc vss 158f
cw_vbn vbn vss 150f
cw_vbt vbt vss 2.15p

.ends core_log
