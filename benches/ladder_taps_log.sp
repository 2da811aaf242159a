boaflash ladder_taps_log: the log5 ladder's tap ratios at an operating point of the log5 core
* A bar of the wrong length is invisible to LVS and to the 320 kOhm total, so the taps are read
* here and held to the log law.

* supply and master current
vsup vdd 0 {vdd}
imaster vdd iref 10u
vsleep sleep 0 0
rmaster vdd iref 100meg

* front end for the bias lines, the TIA idling at 1 uA with its output unloaded
cpd iin 0 10p
ipd iin 0 1u
xfe iin amp_out tia_out iref vbp vbpc vbn vbt sleep vdd 0 frontend
rstrap amp_out tia_out 0.5

* reference
vvref vref_source 0 0.09
rvref vref_source vref 1k

* ladder input at transition 31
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
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 out16
+ out17 out18 out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29 out30 out31
+ core_log

.control
set num_threads=1
op
option numdgt=9
print v(in) v(xcore.tap1) v(xcore.tap2) v(xcore.tap3) v(xcore.tap4) v(xcore.tap5) v(xcore.tap6) v(xcore.tap7) v(xcore.tap8) v(xcore.tap9) v(xcore.tap10) v(xcore.tap11) v(xcore.tap12) v(xcore.tap13) v(xcore.tap14) v(xcore.tap15) v(xcore.tap16) v(xcore.tap17) v(xcore.tap18) v(xcore.tap19) v(xcore.tap20) v(xcore.tap21) v(xcore.tap22) v(xcore.tap23) v(xcore.tap24) v(xcore.tap25) v(xcore.tap26) v(xcore.tap27) v(xcore.tap28) v(xcore.tap29) v(xcore.tap30) v(xcore.tap31) > ladder_taps.txt
rusage time
quit
.endc
.end
