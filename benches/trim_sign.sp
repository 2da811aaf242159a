boaflash trim sign: calibration with +5 mV and then -5 mV planted between vcal and vref
* A higher code raises the threshold, so the codes found with +5 mV must exceed those found
* with -5 mV by about 10 mV over the trim step.

.include logic.inc

.param tper=1u tclk=1u trel1=2.5u tset2=17.6u trel2=19.5u tstop=34u

* supply and master current
vsup vdd 0 {vdd}
imaster vdd iref 10u
rmaster vdd iref 100meg
* front end for its bias lines; the TIA idles on 1 uA with its output strapped and unloaded
xfe iin amp_out tia_out iref vbp vbpc vbn vbt sleep vdd 0 frontend
rstrap amp_out tia_out 0.5
ipd iin 0 dc 1u
cpd iin 0 10p

* reference, filtered at the bench
vvref vref_source 0 0.09
rvref vref_source vref 1k
cvref vref 0 100p

* clock through 1 kOhm, 1 ns edges; rising edges at tclk + k tper
vclk clk_source 0 pulse(0 {vdd} {tclk} 1n 1n {tper/2-1n} {tper})
rclk clk_source clk 1k

* ladder input parked at the bottom of the range
vin in_source 0 0.09
rin in_source in 1k

* calibration input: +5 mV for the first search, -5 mV for the second
vvcal vcal_source 0 pwl(0 0.095 {tset2} 0.095 {tset2+20n} 0.085)
rvcal vcal_source vcal 1k
cvcal vcal 0 100p

* two resets, each released between rising edges
vrst rst_source 0 pwl(0 0 {trel1} 0 {trel1+5n} {vdd} {tset2} {vdd} {tset2+5n} 0 {trel2} 0 {trel2+5n} {vdd})
rrst rst_source rst_n 1k
vsleep sleep 0 0
crst rst_n 0 20f

xcore in vref vcal cal cal clk vbp vbpc vbn vbt vdd 0
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44
+ trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 core

ccaldone cal_done 0 10f
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f

* KLU takes the same time points as the default solver at 10 to 20 % less CPU
.options klu
.tran 2n {tstop} 0 50n

.control
* The logic's XSPICE devices make ngspice cut trtol from 7 to 1 for the whole circuit; keep 7.
set xtrtol=7
save v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31) v(trim32) v(trim33) v(trim34) v(trim35) v(trim36) v(trim37) v(trim38) v(trim39) v(trim40) v(trim41) v(trim42) v(trim43) v(trim44) v(trim45) v(trim46) v(trim47) v(trim48) v(trim49) v(trim50) v(trim51) v(trim52) v(trim53) v(trim54) v(trim55) v(trim56) v(trim57) v(trim58) v(trim59) v(trim60) v(trim61) v(trim62) v(trim63) v(trim64) v(trim65) v(trim66) v(trim67) v(trim68) v(trim69) v(trim70) v(trim71) v(trim72) v(trim73) v(trim74)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata trim_sign_waves.txt v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31) v(trim32) v(trim33) v(trim34) v(trim35) v(trim36) v(trim37) v(trim38) v(trim39) v(trim40) v(trim41) v(trim42) v(trim43) v(trim44) v(trim45) v(trim46) v(trim47) v(trim48) v(trim49) v(trim50) v(trim51) v(trim52) v(trim53) v(trim54) v(trim55) v(trim56) v(trim57) v(trim58) v(trim59) v(trim60) v(trim61) v(trim62) v(trim63) v(trim64) v(trim65) v(trim66) v(trim67) v(trim68) v(trim69) v(trim70) v(trim71) v(trim72) v(trim73) v(trim74)
rusage time
quit
.endc
.end
