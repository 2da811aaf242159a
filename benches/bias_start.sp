* boaflash bias: start-up of the gate lines with their real loads

* supply and master current ramp up together over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
iref vdd iref pwl(0 0 10u 10u)
vsleep sleep 0 0
vfront vdd vdd_front 0

* front end with its photodiode at 0.67 uA, its two output pins joined by the top's strap
ipd in vss dc 0.67u
cpd in vss 10p
xfe in amp_out out iref vbp vbpc vbn vbt sleep vdd_front vss frontend
rstrap amp_out out 0.5

* comparator core as the load
vref vref_s vss 90m
rref vref_s vref 1k
rhi vdd hi 1k
vlo lo_s vss 0
rlo lo_s lo 1k
vclk clk_s vss 0
rclk clk_s clk 1k
xcore out vref vref lo lo clk vbp vbpc vbn vbt vdd vss
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 core

* one unit of each line, drains held where the slices hold theirs
xpu1 pu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpu2 pd vbpc pu vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vpd pd vss 1.0
xnu nd vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
vnd nd vss 0.8
xtu td vbt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtd td vss 0.8

.control
set num_threads=1
option reltol=1e-5
save v(vbp) v(vbpc) v(vbn) v(vbt) i(vpd) i(vnd) i(vtd) i(vfront) i(iref)
tran 10n 50u 0 20n

* settled: within 0.1 mV of the value at 50 us, counted from the end of the ramp
foreach line vbp vbpc vbn vbt
  meas tran final find v($line) at=50u > /dev/null
  let miss = abs(v($line) - final)
  meas tran last when miss=100u cross=last > /dev/null
  let {$line}_settle_us = max(0, 1e6 * (last - 10u))
  print {$line}_settle_us
end

meas tran ip find i(vpd) at=50u > /dev/null
meas tran in find i(vnd) at=50u > /dev/null
meas tran it find i(vtd) at=50u > /dev/null
meas tran ifront find i(vfront) at=50u > /dev/null
let iu_na = 1e9 * it
let ip_na_per_um = 1e9 * ip / 10
let in_na_per_um = -1e9 * in / 2.5
let front_supply_ua = 1e6 * ifront + 10
print iu_na ip_na_per_um in_na_per_um front_supply_ua
rusage time
.endc
.end
