* boaflash preamp: pair headroom at the operating point, inputs shorted to the reference
* Slices 1 to 5 hold trim code 0, 6 to 10 code 16 and 11 to 15 code 31, so the loads carry
* every split of the trim current; the half-unit cells sit on the search side.

* supplies and master current
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
xbias iref vbp vbpc vbn vbt vdd vss bias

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

* source-drain voltage of each pair device
let vsd_min = 10
let drain_min = 10
let drain_max = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let src = v(xcore.xs{$n}.xpre.src)
  let dp = v(xcore.xs{$n}.pp)
  let dn = v(xcore.xs{$n}.pn)
  if src - dp < vsd_min
    let vsd_min = src - dp
  end
  if src - dn < vsd_min
    let vsd_min = src - dn
  end
  if dp < drain_min
    let drain_min = dp
  end
  if dn < drain_min
    let drain_min = dn
  end
  if dp > drain_max
    let drain_max = dp
  end
  if dn > drain_max
    let drain_max = dn
  end
end

let pair_vsd_min_mv = 1000 * vsd_min
let drain_min_v = drain_min
let drain_max_v = drain_max
let pair_source_v = v(xcore.xs1.xpre.src)
let tail_vsd_mv = 1000 * (v(vdd) - v(xcore.xs1.xpre.src))
print pair_vsd_min_mv drain_min_v drain_max_v pair_source_v tail_vsd_mv
.endc
.end
