* boaflash front end: the TIA and the bias, drawn as one unit
* The op-amp's output (amp_out) and the feedback network's output end (tia_out) are two pins, so
* a bench can break the loop between them; the top joins them with a short strap.
.subckt frontend iin amp_out tia_out iref vbp vbpc vbn vbt vdd vss
xtia iin amp_out tia_out vbp vbpc vdd vss tia
xbias iref vbp vbpc vbn vbt vdd vss bias
.ends frontend
