* boaflash preamp: pair headroom at the operating point, inputs shorted to the reference
* Slices 1 to 5 hold trim code 0, 6 to 10 code 16 and 11 to 15 code 31, so the loads carry
* every split of the trim current; the half-unit cells sit on the search side.

* supplies and master current
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
vsleep sleep 0 0
* front end for its bias lines; the TIA idles on 1 uA with its output strapped and unloaded
xfe iin amp_out tia_out iref vbp vbpc vbn vbt sleep vdd vss frontend
rstrap amp_out tia_out 0.5
ipd iin vss dc 1u
cpd iin vss 10p

* reference through 1 kOhm, calibration path selected
vref vref_s vss 90m
rref vref_s vref 1k
vhi hi_s vss {vdd}
rhi hi_s hi 1k
vlo lo_s vss 0
rlo lo_s lo 1k
vclk clk_s vss 0
rclk clk_s clk 1k
vin in vss 0.5
xcore in vref vref hi hi clk vbp vbpc vbn vbt vdd vss
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 core

.control
set num_threads=1
op

* pair sources and drains, written out so that the names map onto the extraction
let source = vector(30)
let drain = vector(30)
let source[0] = v(xcore.xs1.xpre.src)
let drain[0] = v(xcore.xs1.pp)
let source[1] = v(xcore.xs1.xpre.src)
let drain[1] = v(xcore.xs1.pn)
let source[2] = v(xcore.xs2.xpre.src)
let drain[2] = v(xcore.xs2.pp)
let source[3] = v(xcore.xs2.xpre.src)
let drain[3] = v(xcore.xs2.pn)
let source[4] = v(xcore.xs3.xpre.src)
let drain[4] = v(xcore.xs3.pp)
let source[5] = v(xcore.xs3.xpre.src)
let drain[5] = v(xcore.xs3.pn)
let source[6] = v(xcore.xs4.xpre.src)
let drain[6] = v(xcore.xs4.pp)
let source[7] = v(xcore.xs4.xpre.src)
let drain[7] = v(xcore.xs4.pn)
let source[8] = v(xcore.xs5.xpre.src)
let drain[8] = v(xcore.xs5.pp)
let source[9] = v(xcore.xs5.xpre.src)
let drain[9] = v(xcore.xs5.pn)
let source[10] = v(xcore.xs6.xpre.src)
let drain[10] = v(xcore.xs6.pp)
let source[11] = v(xcore.xs6.xpre.src)
let drain[11] = v(xcore.xs6.pn)
let source[12] = v(xcore.xs7.xpre.src)
let drain[12] = v(xcore.xs7.pp)
let source[13] = v(xcore.xs7.xpre.src)
let drain[13] = v(xcore.xs7.pn)
let source[14] = v(xcore.xs8.xpre.src)
let drain[14] = v(xcore.xs8.pp)
let source[15] = v(xcore.xs8.xpre.src)
let drain[15] = v(xcore.xs8.pn)
let source[16] = v(xcore.xs9.xpre.src)
let drain[16] = v(xcore.xs9.pp)
let source[17] = v(xcore.xs9.xpre.src)
let drain[17] = v(xcore.xs9.pn)
let source[18] = v(xcore.xs10.xpre.src)
let drain[18] = v(xcore.xs10.pp)
let source[19] = v(xcore.xs10.xpre.src)
let drain[19] = v(xcore.xs10.pn)
let source[20] = v(xcore.xs11.xpre.src)
let drain[20] = v(xcore.xs11.pp)
let source[21] = v(xcore.xs11.xpre.src)
let drain[21] = v(xcore.xs11.pn)
let source[22] = v(xcore.xs12.xpre.src)
let drain[22] = v(xcore.xs12.pp)
let source[23] = v(xcore.xs12.xpre.src)
let drain[23] = v(xcore.xs12.pn)
let source[24] = v(xcore.xs13.xpre.src)
let drain[24] = v(xcore.xs13.pp)
let source[25] = v(xcore.xs13.xpre.src)
let drain[25] = v(xcore.xs13.pn)
let source[26] = v(xcore.xs14.xpre.src)
let drain[26] = v(xcore.xs14.pp)
let source[27] = v(xcore.xs14.xpre.src)
let drain[27] = v(xcore.xs14.pn)
let source[28] = v(xcore.xs15.xpre.src)
let drain[28] = v(xcore.xs15.pp)
let source[29] = v(xcore.xs15.xpre.src)
let drain[29] = v(xcore.xs15.pn)

* source-drain voltage of each pair device
let pair_vsd_min_mv = 1000 * vecmin(source - drain)
let drain_min_v = vecmin(drain)
let drain_max_v = vecmax(drain)
let pair_source_v = v(xcore.xs1.xpre.src)
let tail_vsd_mv = 1000 * (v(vdd) - v(xcore.xs1.xpre.src))
print pair_vsd_min_mv drain_min_v drain_max_v pair_source_v tail_vsd_mv
rusage time
.endc
.end
