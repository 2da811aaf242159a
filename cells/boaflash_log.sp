* boaflash log5 top: the front end and the log5 comparator core; the logic sits beside it
* tia_out and the supplies come before the 186 trims and outputs, as in core_log.
.subckt boaflash_log iin clk vref iref cal sleep tia_out vdd vss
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
xfe iin amp_out tia_out iref vbp vbpc vbn vbt sleep vdd vss frontend
* strap from the op-amp's output to the ladder's top
rstrap amp_out tia_out 0.5
* calibration input tied to the reference; cal also steers the half-unit cells
xcore tia_out vref vref cal cal clk vbp vbpc vbn vbt vdd vss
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
+ core_log
.ends boaflash_log
