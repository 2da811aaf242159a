boaflash core_ramp: the core alone on a ladder-input ramp walking down the law, after calibration
* The bias schematic and the logic sit beside the core as fixtures. The deck starts from an
* operating point with the supply and master current at DC, so the trim bias line is settled
* before the clock starts.

.include ../cells/bias.sp
.include core_ramp_staircase.inc
.include logic.inc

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

* TIA closed-loop output impedance, fitted to AC runs of the TIA schematic with its photodiode:
* 30 Ohm at low frequency, the loop's inductive rise from about 50 kHz, the op-amp's own 2 kOhm
* from 3 MHz, and its output capacitance. It follows the TIA at 10 uA within a factor of 1.5 from
* 1 kHz to 1 GHz at every corner, and lies up to 2.1 times above it at 0.67 uA. vramp, the
* ramp's source, is in the include.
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

* the code's bits and cal_done, loaded as the LED DAC's inputs would load them
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccaldone cal_done 0 10f

.options klu
.tran 2n {tstop} 0 50n

* trim bias line at reset release against its value at the end
.meas tran vbt_release find v(vbt) at={trel}
.meas tran vbt_final find v(vbt) at={tstop-tper}
.meas tran vbt_step_mv param='abs(vbt_release - vbt_final)*1e3'

.control
* The logic's XSPICE devices make ngspice cut trtol from 7 to 1 for the whole circuit; keep 7.
set xtrtol=7
save v(in) v(code0) v(code1) v(code2) v(code3) v(cal_done) v(vbt)
run
let time_points = length(time)
print time_points
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata core_ramp_waves.txt v(in) v(code0) v(code1) v(code2) v(code3) v(cal_done)
quit
.endc
.end
