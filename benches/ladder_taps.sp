boaflash ladder_taps: the ladder's tap ratios at an operating point of the core alone
* A segment drawn long is invisible to LVS, so the taps are read here and held to the law.

.include ../cells/bias.sp

* supply and master current
vsup vdd 0 {vdd}
imaster vdd iref 10u
rmaster vdd iref 100meg
xbias iref vbp vbpc vbn vbt 0 vdd vdd 0 bias

* reference
vvref vref_source 0 0.09
rvref vref_source vref 1k

* ladder input at transition 15
vin in_source 0 1.44
rin in_source in 1k

* clock high (precharge), calibration off, every trim at mid code
vhi hi_source 0 {vdd}
rhi hi_source hi 1k
vlo lo_source 0 0
rlo lo_source lo 1k
xcore in vref vref lo lo hi vbp vbpc vbn vbt vdd 0
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 core

.control
op
option numdgt=9
print v(in) v(xcore.tap1) v(xcore.tap2) v(xcore.tap3) v(xcore.tap4) v(xcore.tap5) v(xcore.tap6) v(xcore.tap7) v(xcore.tap8) v(xcore.tap9) v(xcore.tap10) v(xcore.tap11) v(xcore.tap12) v(xcore.tap13) v(xcore.tap14) v(xcore.tap15) > ladder_taps.txt
rusage time
quit
.endc
.end
