* boaflash TIA: DC transfer, swing and offset

* supplies and master current
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
xbias iref vbp vbpc vbn vbt vdd vss bias

* photodiode: photocurrent out of the summing node, 10 pF at zero bias
* The sweep is a 1 ms ramp from 0 to 20 uA in a transient: the loop lags it by RfCf times its
* slope, 3 pA and 0.4 mV, while a .dc sweep of this circuit needs gmin stepping at every point.
ipd in vss pwl(0 0 1m 20u)
cpd in vss 10p
xtia in out vbp vbpc vdd vss tia

* comparator core as the load, inputs from the bench through 1 kOhm
vref vref_s vss 90m
rref vref_s vref 1k
vhi hi_s vss {vdd}
rhi hi_s hi 1k
vlo lo_s vss 0
rlo lo_s lo 1k
* Clock held high, so the latches stay in precharge and none flips during the ramp.
vclk clk_s vss {vdd}
rclk clk_s clk 1k
xcore out vref vref lo lo clk vbp vbpc vbn vbt vdd vss
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 core

.control
set num_threads=1
save v(in) v(out)
tran 100n 1m 0 1u

* photocurrent at each time point, 20 nA/us
let iph = 20m * time

* summing node at the bottom of the range
meas tran vin_low find v(in) at=33.5u > /dev/null
let limit = vin_low - 10m
meas tran t_edge when v(in)=$&limit fall=1 > /dev/null
meas tran out_max_v find v(out) at=t_edge

* least-squares line through 0.67 to 1.34 uA
let range = (iph ge 0.67u) and (iph le 1.34u)
let share = mean(range)
let mx = mean(iph * range) / share
let my = mean(v(out) * range) / share
let sxy = mean((iph - mx) * (v(out) - my) * range)
let sxx = mean((iph - mx) * (iph - mx) * range)
let slope = sxy / sxx
let intercept = my - slope * mx
let offset_na = 1e9 * intercept / slope
print offset_na

meas tran vin_top find v(in) at=500u > /dev/null
let sum_error_mv = 1000 * vin_top
print sum_error_mv
rusage time
.endc
.end
