boaflash log5: the whole 5-bit variant on a photocurrent walk about transitions 1, 8, 16, 24 and 31
* The deck measures the TIA at its corner, then powers up from zero, waits, releases reset,
* calibrates the 31 comparators through the logic and takes the walk at one sample per clock.

.include ../cells/boaflash_log.sp
.include log5_staircase.inc
.include logic_log.inc

.param rt=144k voff=0 itest=1u stair=0

* supply and master current from zero
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
imaster vdd iref dc 10u pwl(0 0 {tramp} 10u)
rmaster vdd iref 100meg

* photodiode at zero bias; the walk's source iph is in the include
cpd iin 0 10p

* reference, filtered at the bench
vvref vref_source 0 0.09
rvref vref_source vref 1k
cvref vref 0 100p

* clock through 1 kOhm, 1 ns edges; rising edges at tclk + k tper
vclk clk_source 0 pulse(0 {vdd} {tclk} 1n 1n {tper/2-1n} {tper})
rclk clk_source clk 1k

* reset released between two rising edges, after the bias has settled
vrst rst_source 0 dc 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
rrst rst_source rst_n 1k
vsleep sleep 0 0
crst rst_n 0 20f

xtop iin clk vref iref cal sleep tia_out vdd 0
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
+ boaflash_log

* the code's bits and cal_done, loaded as the LED DAC's inputs would load them
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccaldone cal_done 0 10f

.options klu
.tran 2n {tstop} 0 50n

* calibration time, in rising edges from reset release to cal_done
.meas tran t_release when v(rst_n)={vdd/2} rise=1
.meas tran t_done when v(cal_done)={vdd/2} rise=1
.meas tran cal_cycles param='ceil((t_done - t_release)/tper)'

* supply power over the walk, master current included
.meas tran supply_current avg i(vsup) from={tfirst-tper} to={tstop-tper}
.meas tran power_mw param='-supply_current*vdd*1e3'

* trim bias line at reset release against its value at the end
.meas tran vbt_release find v(xtop.vbt) at={trel}
.meas tran vbt_final find v(xtop.vbt) at={tstop-tper}
.meas tran vbt_step_mv param='abs(vbt_release - vbt_final)*1e3'

.control
* The logic's XSPICE devices make ngspice cut trtol from 7 to 1 for the whole circuit; keep 7.
set xtrtol=7
* TIA transresistance and offset at this corner, from two photocurrents
op
let out_low = v(tia_out)
alterparam itest=8u
reset
op
let out_high = v(tia_out)
let rt_fit = (out_high - op1.out_low)/7e-6
let voff_fit = op1.out_low - rt_fit*1e-6
let tia_rt_kohm = rt_fit/1e3
let tia_offset_mv = voff_fit*1e3
print tia_rt_kohm tia_offset_mv
alterparam rt = $&rt_fit
alterparam voff = $&voff_fit
alterparam itest=0
alterparam stair=1
reset

* walk
save v(tia_out) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_done) v(rst_n) v(xtop.vbt) i(vsup)
run

let time_points = length(time)
print time_points
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata log5_waves.txt v(tia_out) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_done) v(xtop.vbt)
rusage time
quit
.endc
.end
