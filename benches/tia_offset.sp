* boaflash TIA: offset at transition 1 from two operating points

* supplies and master current
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
vsleep sleep 0 0

* photodiode: photocurrent out of the summing node, 10 pF at zero bias
ipd in vss dc 0.67u
cpd in vss 10p

* front end, its two output pins joined by the top's strap
xfe in amp_out out iref vbp vbpc vbn vbt sleep vdd vss frontend
rstrap amp_out out 0.5

* comparator core as the load, inputs from the bench through 1 kOhm, clock held high (precharge)
vref vref_s vss 90m
rref vref_s vref 1k
vhi hi_s vss {vdd}
rhi hi_s hi 1k
vlo lo_s vss 0
rlo lo_s lo 1k
vclk clk_s vss {vdd}
rclk clk_s clk 1k
xcore out vref vref lo lo clk vbp vbpc vbn vbt vdd vss
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 core

.control
set num_threads=1
save v(out)

* line through 0.67 and 1.34 uA: transresistance and intercept
alter ipd dc = 0.67u
op
alter ipd dc = 1.34u
op
let slope = (op2.v(out) - op1.v(out)) / 0.67u
let intercept = op1.v(out) - slope * 0.67u
let transresistance_kohm = slope / 1000
let offset_na = 1e9 * intercept / slope

* signed offset in local steps at transition 1: the step in photocurrent is 6.86 mV over the
* fitted transresistance, so the ratio is the intercept over 6.86 mV
let offset_steps = intercept / 6.857m
print transresistance_kohm offset_na offset_steps
rusage time
.endc
.end
