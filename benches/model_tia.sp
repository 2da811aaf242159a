boaflash model tia: the TIA's DC points, step response and LED pulses for the model's parameters
* The model benches run this deck with the corner's header and netlist included after this line.
* The photocurrent is in model_tia.inc: 0, 1, 8 and 20 uA, a 0.67 to 10 uA step, then LED pulses
* from the dark, each two clock periods long with the LED dark between them. The clock is held
* high, so the core loads the TIA as at a sample and no latch switches.

.include model_tia.inc

* supplies and master current
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
vsleep sleep 0 0

* photodiode: a junction of 10 pF at zero bias; its current (ipd) is in the include
* The junction, rather than a plain capacitor, holds the summing node near -0.5 V while a pulse
* of up to 200 uA clips the output, as a photodiode does. In range it sits at zero bias.
.model photodiode d(is=1p n=1 cjo=10p vj=0.6 m=0.5)
dpd vss in photodiode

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
vclk clk_s vss {vdd}
rclk clk_s clk 1k
* the core as the TIA's load (model_tia_core.inc): its input on out, vcal on vref, cal and the
* half-unit cells off, every trim at 10000
.include model_tia_core.inc

.options klu
.tran 2n {tstop} 0 {tmax}

.control
set num_threads=1
save v(in) v(out)
run
let time_points = length(time)
print time_points
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata model_tia_waves.txt v(in) v(out)
rusage time
quit
.endc
.end
