* boaflash TIA: settling after a photocurrent step, clock running

* supplies and master current
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
vsleep sleep 0 0

* photodiode: 0.67 to 10 uA at 2 us; LED off at 6 us, back to 0.67 uA at 8 us;
* off at 12 us, back to 10 uA at 14 us; 20 ns edges
ipd in vss pwl(0 0.67u 2u 0.67u 2.02u 10u 6u 10u 6.02u 0 8u 0 8.02u 0.67u
+ 12u 0.67u 12.02u 0 14u 0 14.02u 10u 18u 10u)
cpd in vss 10p

* front end, its two output pins joined by the top's strap
xfe in amp_out out iref vbp vbpc vbn vbt sleep vdd vss frontend
rstrap amp_out out 0.5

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

* time iin must be settled before the falling edge of clk: from the LED dark (output at the bottom
* rail) to the level of transition 1 (8 us) and of transition 15 (14 us), until the output stays
* within a quarter of the local step of its value 4 us on. Transition 1's step is 6.86 mV;
* transition 15's is code 14's width, 720 mV, as the specification defines the top's step.
let miss_low = abs(v(out) - out_low_final)
meas tran last_low when miss_low=1.714m cross=last from=8u to=12u > /dev/null
let miss_high = abs(v(out) - out_high_final)
meas tran last_high when miss_high=180m cross=last from=14u to=18u > /dev/null
let settle_low_ns = 1e9 * (last_low - 8u)
let settle_high_ns = 1e9 * (last_high - 14u)
let settle_before_edge_ns = max(settle_low_ns, settle_high_ns)
print settle_low_ns settle_high_ns settle_before_edge_ns

* output for the datasheet's plot
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tia_step_waves.txt v(out)
rusage time
.endc
.end
