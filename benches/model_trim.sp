boaflash model trim: the core's tap ratios, preamp gain, trim steps and half-unit cell
* The model benches run this deck with the corner's header and netlist included after this line.
* Every slice's inputs sit on vcal and the clock is held high, so the latches stay in precharge.
* vcal, the trim bits (the same code in every slice) and the half-unit cell step through the
* conditions of model_trim.inc, and the preamp outputs are read at the end of each condition.

.include model_trim.inc

* supply and master current
vsup vdd 0 {vdd}
imaster vdd iref 10u
vsleep sleep 0 0
rmaster vdd iref 100meg

* front end for its bias lines, the TIA idling at 1 uA from a photodiode with its output unloaded
cpd iin 0 10p
ipd iin 0 1u
xfe iin amp_out tia_out iref vbp vbpc vbn vbt sleep vdd 0 frontend
rstrap amp_out tia_out 0.5
* The front end and the core are this deck's only kit devices, in this order, as in the top and
* the model benches' other decks: a mismatch sample draws by device order, so each gets the same draw.

* reference
vvref vref_source 0 0.09
rvref vref_source vref 1k

* ladder input at transition 15, so every tap lies at or above the reference
vin in_source 0 1.44
rin in_source in 1k

* input switches on vcal, clock high; vcal, t0..t4 and half are in the include
vhi hi 0 {vdd}
* the core (model_trim_core.inc): cal and clock on hi, the half-unit cells on half, t0..t4 in every
* slice; it sets $bench_vectors, the ladder input, its taps and every preamp's outputs
.include model_trim_core.inc

* Each condition is a short transient rather than an operating point: with the kit's models every
* operating point of the core needs gmin stepping, about 4 s at ss_cold, while the transient
* settles each condition to a few uV in about a second.
.options klu
.tran 10n {tstop} 0 200n

.control
set num_threads=1
save $bench_vectors
run
let time_points = length(time)
print time_points
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata model_trim_waves.txt $bench_vectors
rusage time
quit
.endc
.end
