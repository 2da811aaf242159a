* boaflash TIA: settling after a photocurrent step, clock running

* supplies and master current
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
xbias iref vbp vbpc vbn vbt vdd vss bias

* photodiode: 0.67 to 10 uA at 2 us; LED off at 6 us, back to 0.67 uA at 8 us;
* off at 12 us, back to 10 uA at 14 us; 20 ns edges
ipd in vss pwl(0 0.67u 2u 0.67u 2.02u 10u 6u 10u 6.02u 0 8u 0 8.02u 0.67u
+ 12u 0.67u 12.02u 0 14u 0 14.02u 10u 18u 10u)
cpd in vss 10p
xtia in out vbp vbpc vdd vss tia

* comparator core as the load, 1 MHz clock and inputs from the bench through 1 kOhm
vref vref_s vss 90m
rref vref_s vref 1k
vhi hi_s vss {vdd}
rhi hi_s hi 1k
vlo lo_s vss 0
rlo lo_s lo 1k
vclk clk_s vss pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk clk_s clk 1k
xcore out vref vref lo lo clk vbp vbpc vbn vbt vdd vss
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 core

.control
set num_threads=1
save v(out)
tran 2n 18u 0 10n

* each error against the output 4 us after its step, at the same clock phase
meas tran out_step find v(out) at=4u > /dev/null
meas tran out_step_final find v(out) at=6u > /dev/null
meas tran out_low find v(out) at=10u > /dev/null
meas tran out_low_final find v(out) at=12u > /dev/null
meas tran out_high find v(out) at=16u > /dev/null
meas tran out_high_final find v(out) at=18u > /dev/null
let settle_error_mv = 1000 * abs(out_step - out_step_final)
let recovery_low_error_mv = 1000 * abs(out_low - out_low_final)
let recovery_high_error_mv = 1000 * abs(out_high - out_high_final)
print settle_error_mv recovery_low_error_mv recovery_high_error_mv

* output for the datasheet's plot
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tia_step_waves.txt v(out)
rusage time
.endc
.end
