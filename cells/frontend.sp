* boaflash front end: the TIA and the bias, drawn as one unit
* The op-amp's output (amp_out) and the feedback network's output end (tia_out) are two pins, so
* a bench can break the loop between them; the top joins them with a short strap.
.subckt frontend iin amp_out tia_out iref vbp vbpc vbn vbt sleep vdd vss
xtia iin amp_out tia_out vbp vbpc awake vdd vss tia
xbias iref vbp vbpc vbn vbt sleep awake vdd vss bias

* sleep's complement for the PMOS switches
xi1 awake sleep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2 awake sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends frontend
