boaflash model ramp: the front end and core's transitions on photocurrents about the model's transitions
* The model bench runs this deck with the corner's header and netlist included after this line.
* The front end and the core, strapped as the top joins them, with the logic beside them, are
* calibrated by the logic and then take one photocurrent sample a clock from model_ramp.inc, a few
* each side of every transition that the model found, walked so that each transition is met from
* both sides. Each level arrives 100 ns after the falling edge before it, so the TIA has 900 ns.

.include model_ramp.inc
.include model_logic.inc

* supply and master current
vsup vdd 0 {vdd}
imaster vdd iref 10u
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

* clock through 1 kOhm, 1 ns edges; rising edges at tclk + k tper
* It starts high, so the latches sit in precharge through the operating point.
vclk clk_source 0 pulse({vdd} 0 {tclk-tper/2} 1n 1n {tper/2-1n} {tper})
rclk clk_source clk 1k

* reset released between two rising edges
vrst rst_source 0 dc 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
rrst rst_source rst_n 1k
vsleep sleep 0 0
crst rst_n 0 20f

* the core (model_ramp_core.inc): in from the TIA, vcal on vref, cal, half-unit cells and trims
* from the logic, and the code's loads; it sets $bench_vectors, the vectors that the bench reads
.include model_ramp_core.inc

* KLU takes the same time points as the default solver at 10 to 20 % less CPU
.options klu
.tran 2n {tstop} 0 50n

.control
* The logic's XSPICE devices cut trtol to 1, and this deck keeps 1 (no xtrtol as in the other decks
* with the logic): at 7 the search's decisions move by about 0.1 mV, which flips the calibration
* ties that the model's agreement reads.
set num_threads=1
save $bench_vectors
run
let time_points = length(time)
print time_points
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_ramp_waves.txt $bench_vectors
rusage time
quit
.endc
.end
