* boaflash TIA: output noise with the photodiode at 5 uA

* supplies and master current
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
vsleep sleep 0 0

* photodiode: photocurrent out of the summing node, 10 pF at zero bias
ipd in vss dc 5u ac 1
cpd in vss 10p

* front end, its two output pins joined by the top's strap
xfe in amp_out out iref vbp vbpc vbn vbt sleep vdd vss frontend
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

* the specification's band, 100 Hz to 1 MHz, 50 points a decade from 100 Hz, so that point 115 is
* 19.95 kHz: the density there, where Rf's own noise (about 49 nV/sqrt(Hz)) dominates
noise v(out) ipd dec 50 100 1meg 1
setplot noise1
let density_hz = frequency[115]
let out_density_20k_nv = 1e9 * onoise_spectrum[115]
print density_hz out_density_20k_nv
setplot noise2
let out_noise_mv = 1000 * onoise_total
print out_noise_mv

* the band the comparators see: the loop crosses over near 3 MHz with a noise gain near 10
noise v(out) ipd dec 50 100 10meg 1
setplot noise4
let out_noise_10meg_mv = 1000 * onoise_total
print out_noise_10meg_mv
rusage time
.endc
.end
