boaflash wake: calibrate, sleep with the clock stopped, wake with the LED lit from the dark
* The deck measures the TIA at its corner, then starts from an operating point with the supply
* and master current at DC, calibrates through the logic, takes a few samples, sleeps and wakes.
* The timing, clock enable, sleep and photocurrent are in the include (boaflash/wake.py).

.include ../cells/boaflash.sp
.include wake_stimulus.inc
.include logic.inc

.param rt=144k voff=0 itest=1u stair=0

* supply and master current; in sleep the master source circulates through the iref clamp
vsup vdd 0 {vdd}
imaster vdd iref 10u
rmaster vdd iref 100meg

* photodiode at zero bias; the photocurrent source iph is in the include
cpd iin 0 10p

* reference, filtered at the bench
vvref vref_source 0 0.09
rvref vref_source vref 1k
cvref vref 0 100p

* clock through 1 kOhm, 1 ns edges, rising edges at tclk + k tper, held high while clk_en is low.
* It starts high, so the latches sit in precharge through the operating point.
vclk clk_free 0 pulse({vdd} 0 {tclk-tper/2} 1n 1n {tper/2-1n} {tper})
bclk clk_source 0 v={vdd}-({vdd}-v(clk_free))*v(clk_en)/{vdd}
rclk clk_source clk 1k

* reset released between two rising edges; sleep from the include
vrst rst_source 0 dc 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
rrst rst_source rst_n 1k
crst rst_n 0 20f
rsleep sleep_source sleep 1k
csleep sleep 0 20f

xtop iin clk vref iref cal sleep
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44
+ trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ tia_out vdd 0 boaflash

* the code's bits and the flags, loaded as the LED DAC's inputs would load them
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccaldone cal_done 0 10f
cready ready 0 10f

.options klu
.tran 2n {tstop} 0 50n

* analog supply current, master current path included: awake over the samples before sleep, and
* asleep with the clock stopped high and running
.meas tran active_current avg i(vsup) from={tact0} to={tact1}
.meas tran active_mw param='-active_current*vdd*1e3'
.meas tran standby_current avg i(vsup) from={tsb0} to={tsb1}
.meas tran standby_ua param='-standby_current*1e6'
.meas tran running_current avg i(vsup) from={trun0} to={trun1}
.meas tran standby_running_ua param='-running_current*1e6'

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
alterparam rt = $&rt_fit
alterparam voff = $&voff_fit
alterparam itest=0
alterparam stair=1
reset

save v(tia_out) v(code0) v(code1) v(code2) v(code3) v(ready) v(cal_done) v(clk) v(sleep) v(xtop.vbt) i(vsup)
run
let time_points = length(time)
print time_points
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake_waves.txt v(tia_out) v(code0) v(code1) v(code2) v(code3) v(ready) v(cal_done) v(clk) v(sleep) v(xtop.vbt) i(vsup)
rusage time
quit
.endc
.end
