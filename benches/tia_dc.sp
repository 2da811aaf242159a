* boaflash TIA: DC transfer, swing and offset

* supplies and master current
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
vsleep sleep 0 0

* photodiode: photocurrent out of the summing node, 10 pF at zero bias
* The sweep is a 1 ms ramp from 0 to 20 uA in a transient, because a .dc sweep of this circuit
* needs gmin stepping at every point. The loop lags the ramp by RfCf times its slope (3 to 5 nA,
* 0.06 to 0.1 step at transition 1), so the offset is taken from two operating points through ifit.
ipd in vss pwl(0 0 1m 20u)
ifit in vss dc 0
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

* line through 0.67 and 1.34 uA: transresistance and intercept
alter ifit dc = 0.67u
op
alter ifit dc = 1.34u
op
let slope = (v(out) - op1.v(out)) / 0.67u
let intercept = op1.v(out) - slope * 0.67u
alter ifit dc = 0

tran 100n 1m 0 1u

* summing node at the bottom of the range
meas tran vin_low find v(in) at=33.5u > /dev/null
let limit = vin_low - 10m
meas tran t_edge when v(in)=$&limit fall=1 > /dev/null
meas tran out_max_v find v(out) at=t_edge

* offset referred to photocurrent
let slope = op2.slope
let intercept = op2.intercept
let offset_na = 1e9 * intercept / slope
print offset_na

* transresistance; the offset in local steps at transition 1 is tia_offset's
let transresistance_kohm = slope / 1000
print transresistance_kohm

meas tran vin_top find v(in) at=500u > /dev/null
let sum_error_mv = 1000 * vin_top
print sum_error_mv
rusage time
.endc
.end
