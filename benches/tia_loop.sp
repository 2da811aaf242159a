* boaflash TIA: loop gain by double injection between the op-amp output and the feedback network

* The core's reduced extraction is included here because signoff/frontend.toml does not list core;
* under signoff/boaflash.toml signoff replaces this copy with the configured core, the same netlist.
.include ../build/layout/core_reduced.spice

* supplies and master current
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
vsleep sleep 0 0

* photodiode: photocurrent out of the summing node, 10 pF at zero bias
ipd in vss dc 0.67u
cpd in vss 10p

* front end with the probe between its pins amp_out and tia_out
xfe in amp_out out iref vbp vbpc vbn vbt sleep vdd vss frontend
vprobe out amp_out dc 0 ac 0
iprobe vss amp_out dc 0 ac 0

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
save v(amp_out) i(vprobe)

* Middlebrook: voltage run, then current run, at each photocurrent.
* T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v(amp_out)/v(out), Ti = i(amp)/i(load).
alter ipd dc = 0.67u
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 50 1k 1g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1k 1g
let tv = -ac1.v(amp_out) / (ac1.v(amp_out) + 1)
let ti = (1 + ac2.i(vprobe)) / (-ac2.i(vprobe))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 + cph(loop) * 180 / pi
meas ac unity_low_hz when loop_db=0 fall=1
meas ac phase_margin_low_deg find loop_deg at=unity_low_hz
meas ac loop_gain_low_db find loop_db at=1k
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tia_loop_low.txt loop_db loop_deg

alter ipd dc = 10u
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 50 1k 1g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1k 1g
let tv = -ac3.v(amp_out) / (ac3.v(amp_out) + 1)
let ti = (1 + ac4.i(vprobe)) / (-ac4.i(vprobe))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 + cph(loop) * 180 / pi
meas ac unity_high_hz when loop_db=0 fall=1
meas ac phase_margin_high_deg find loop_deg at=unity_high_hz
meas ac loop_gain_high_db find loop_db at=1k
wrdata tia_loop_high.txt loop_db loop_deg

let phase_margin_deg = min(ac2.phase_margin_low_deg, phase_margin_high_deg)
print phase_margin_deg
rusage time
.endc
.end
