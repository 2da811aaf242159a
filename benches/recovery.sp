boaflash recovery: decisions a quarter step from the law right after full overdrive, on the core alone
* After calibration, each of transitions 1, 8 and 15 is taken twice: one sample at 0 V (LED off)
* and then one a quarter of a local step above the law, and one sample at the top of the range (the
* TIA saturated) and then one a quarter step below. The timing is the core_ramp bench's.

.include ../cells/bias.sp
.include logic.inc

.param tper=1u tclk=3u trel=5.5u tfirst=15.5u tstop=28u
.param tchange={tfirst+100n} tedge=20n

* law, quarter steps and the top of the range
.func law(n) {16*0.09/(16-n)}
.param q1={(law(2)-law(1))/4} q8={(law(9)-law(8))/4} q15={(law(15)-law(14))/4}
.param vtop={vdd-0.1}

* supply and master current
vsup vdd 0 {vdd}
imaster vdd iref 10u
rmaster vdd iref 100meg
xbias iref vbp vbpc vbn vbt 0 vdd vdd 0 bias

* reference, filtered at the bench
vvref vref_source 0 0.09
rvref vref_source vref 1k
cvref vref 0 100p

* clock through 1 kOhm, 1 ns edges; rising edges at tclk + k tper
* It starts high, so the latches sit in precharge through the operating point.
vclk clk_source 0 pulse({vdd} 0 {tclk-tper/2} 1n 1n {tper/2-1n} {tper})
rclk clk_source clk 1k

* reset released between two rising edges
vrst rst_source 0 dc 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
rrst rst_source rst_n 1k
vsleep sleep 0 0
crst rst_n 0 20f

* ladder input: sample k at tfirst + k tper, each level arriving 100 ns after the sample before
vin ramp_source 0 pwl(
+ 0 0
+ {tchange} 0 {tchange+tedge} {law(1)+q1}
+ {tchange+1*tper} {law(1)+q1} {tchange+1*tper+tedge} {vtop}
+ {tchange+2*tper} {vtop} {tchange+2*tper+tedge} {law(1)-q1}
+ {tchange+3*tper} {law(1)-q1} {tchange+3*tper+tedge} 0
+ {tchange+4*tper} 0 {tchange+4*tper+tedge} {law(8)+q8}
+ {tchange+5*tper} {law(8)+q8} {tchange+5*tper+tedge} {vtop}
+ {tchange+6*tper} {vtop} {tchange+6*tper+tedge} {law(8)-q8}
+ {tchange+7*tper} {law(8)-q8} {tchange+7*tper+tedge} 0
+ {tchange+8*tper} 0 {tchange+8*tper+tedge} {law(15)+q15}
+ {tchange+9*tper} {law(15)+q15} {tchange+9*tper+tedge} {vtop}
+ {tchange+10*tper} {vtop} {tchange+10*tper+tedge} {law(15)-q15}
+ )

* TIA closed-loop output impedance, as in the core_ramp bench
rtia ramp_source tia_mid 30
ltia tia_mid in 87u
rtia_open tia_mid in 2k
ctia in 0 1.1p

xcore in vref vref cal cal clk vbp vbpc vbn vbt vdd 0
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44
+ trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 core

ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccaldone cal_done 0 10f

.options klu
.tran 2n {tstop} 0 50n

.control
* The logic's XSPICE devices make ngspice cut trtol from 7 to 1 for the whole circuit; keep 7.
set xtrtol=7
save v(in) v(cal_done) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)
run
let time_points = length(time)
print time_points
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata recovery_waves.txt v(in) v(cal_done) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)
quit
.endc
.end
