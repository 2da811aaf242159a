boaflash offset: comparator thresholds before and after start-up trim
* The bench holds the core's inputs on vcal (cal high) and lets the logic steer only the
* half-unit cells, so the trimmed thresholds are taken with those cells in their normal place.

.include offset_staircase.inc
.include logic.inc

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

* calibration input: the staircases about vref
rvcal vcal_source vcal 1k
cvcal vcal 0 100p

* reset held over the untrimmed staircase, which runs at mid code
vrst rst_source 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
rrst rst_source rst_n 1k
vsleep sleep 0 0
crst rst_n 0 20f

vcalhold calhold 0 {vdd}
xcore in vref vcal calhold cal clk vbp vbpc vbn vbt vdd 0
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
save v(vcal) v(vref) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)
run
let time_points = length(time)
print time_points
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata offset_waves.txt v(vcal) v(vref) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)
rusage time
quit
.endc
.end
