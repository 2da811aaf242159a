boaflash model ramp, trims held: the front end and core's transitions on photocurrents about the model's transitions
* The model bench runs this deck with the corner's header and netlist included after this line.
* The front end and the core, strapped as the top joins them, hold the trims that the logic's
* search found in the offset run, with cal low as after calibration, and take one photocurrent
* sample a clock from model_ramp_held.inc, a few each side of every transition that the model
* found, walked so that each transition is met from both sides. The bench reads the comparators'
* outputs, whose ones count is the code, so the run needs no logic and no calibration of its own.
* Each level arrives 100 ns after the falling edge before it, so the TIA has 900 ns.

.include model_ramp_held.inc

* supply and master current
vsup vdd 0 {vdd}
imaster vdd iref 10u
vsleep sleep 0 0
rmaster vdd iref 100meg

* photodiode at zero bias; the staircase source iph is in the include
cpd iin 0 10p

* front end, its two output pins joined by the top's strap
xfe iin amp_out in iref vbp vbpc vbn vbt sleep vdd 0 frontend
rstrap amp_out in 0.5

* reference, filtered at the bench
vvref vref_source 0 0.09
rvref vref_source vref 1k
cvref vref 0 100p

* clock through 1 kOhm, 1 ns edges; rising edges at tclk + k tper, the first falling edge a warm-up
* It starts high, so the latches sit in precharge through the operating point.
vclk clk_source 0 pulse({vdd} 0 {tclk-tper/2} 1n 1n {tper/2-1n} {tper})
rclk clk_source clk 1k

* levels of the held trims, and of cal and the half-unit cells
vhi hi 0 {vdd}
vlo lo 0 0

* the core (model_ramp_held_core.inc): in from the TIA, vcal on vref, cal and the half-unit cells
* on lo, each trim bit on hi or lo; it sets $bench_vectors, the vectors that the bench reads
.include model_ramp_held_core.inc

.options klu
.tran 2n {tstop} 0 50n

.control
set num_threads=1
save $bench_vectors
run
let time_points = length(time)
print time_points
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_ramp_held_waves.txt $bench_vectors
rusage time
quit
.endc
.end
