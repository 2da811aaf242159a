boaflash model offset: each comparator's threshold before and after the logic's search
* The model benches run this deck with the corner's header and netlist included after this line.
* The bench holds every slice's inputs on vcal (cal high) and lets the logic steer only the
* half-unit cells, as the offset bench does. model_offset.inc holds vcal's two staircases about
* vref, the untrimmed one while reset holds every trim at 10000 and the trimmed one after the
* search, and the bench timing.

.include model_offset.inc
.include model_logic.inc

* supply and master current
vsup vdd 0 {vdd}
imaster vdd iref 10u
rmaster vdd iref 100meg

* front end for its bias lines, the TIA idling at 1 uA from a photodiode with its output unloaded
cpd iin 0 10p
ipd iin 0 1u
xfe iin amp_out tia_out iref vbp vbpc vbn vbt sleep vdd 0 frontend
rstrap amp_out tia_out 0.5
* The front end and the core are this deck's only kit devices, in this order, as in the top and
* the model benches' other decks: a mismatch sample draws by device order, so each gets the same draw.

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

* ladder input parked at the bottom of the range
vin in_source 0 0.09
rin in_source in 1k

* calibration input: the staircases about vref (vcal, in the include)
rvcal vcal_source vcal 1k
cvcal vcal 0 100p

vcalhold calhold 0 {vdd}
* the core (model_offset_core.inc): inputs on vcal, half-unit cells and trims from the logic, its
* clock on clk, or on clk_core (model_offset.inc) where it waits in precharge for the search, and
* the code's loads; it sets $bench_vectors, the vectors that the bench reads
.include model_offset_core.inc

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
wrdata model_offset_waves.txt $bench_vectors
rusage time
quit
.endc
.end
