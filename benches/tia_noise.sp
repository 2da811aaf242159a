* boaflash TIA: output noise with the photodiode at 5 uA

* supplies and master current
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u

* photodiode: photocurrent out of the summing node, 10 pF at zero bias
ipd in vss dc 5u ac 1
cpd in vss 10p

* front end, its two output pins joined by the top's strap
xfe in amp_out out iref vbp vbpc vbn vbt vdd vss frontend
rstrap amp_out out 0.5

* comparator core as the load, inputs from the bench through 1 kOhm
vref vref_s vss 90m
rref vref_s vref 1k
vhi hi_s vss {vdd}
rhi hi_s hi 1k
vlo lo_s vss 0
rlo lo_s lo 1k
vclk clk_s vss 0
rclk clk_s clk 1k
xcore out vref vref lo lo clk vbp vbpc vbn vbt vdd vss
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 core

.control
set num_threads=1
noise v(out) ipd dec 50 100 1meg 1
setplot noise2
let out_noise_mv = 1000 * onoise_total
print out_noise_mv
rusage time
.endc
.end
