# boaflash build and checks

RTL      := rtl/boaflash_logic.sv rtl/boaflash_ctrl.sv rtl/boaflash_enc.sv
COSIM_SO := build/cosim/boaflash_cosim.so
CHECK    := build/logic/check/check_tb
RESET    := build/logic/reset.vvp
NETLIST  := build/logic/boaflash_logic.json

.PHONY: all cosim includes logic-check logic-reset logic-synth pytest test detector clean

all: cosim includes $(CHECK) $(RESET) $(NETLIST)

# Bench includes, committed and compared with these copies by signoff's rebuilt check
includes: build/benches/detector_staircase.inc build/benches/offset_staircase.inc

build/benches/detector_staircase.inc: boaflash/staircase.py boaflash/law.py
	mkdir -p $(@D)
	python3 -m boaflash.staircase $@

build/benches/offset_staircase.inc: boaflash/offset.py
	mkdir -p $(@D)
	python3 -m boaflash.offset --include $@

# Tests: the package's own, the logic bench, then the whole sign-off
pytest:
	python3 -m pytest -q tests

test: all pytest logic-check
	signoff run signoff/boaflash.toml

# Main job: the detector at typical, with the samples' codes and the transitions
detector: all
	signoff sim signoff/boaflash.toml detector --corner tt --samples 0
	@cat build/signoff/boaflash.sim.detector/spec/detector/tt/post.log

# Logic for d_cosim
#
# vlnggen names its library after the first argument that ends in .v, so the wrapper
# is linked in under that name. It also exits with 0 when the build fails, so the
# library is checked for, and so is the output word order that the decks rely on.
# --x-initial-edge lets the time-zero reset take effect in the first time step
# rather than at the first clock edge.
cosim: $(COSIM_SO)

$(COSIM_SO): rtl/boaflash_cosim.sv $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	ln -s ../../rtl/boaflash_cosim.sv build/cosim/boaflash_cosim.v
	cd build/cosim && ngspice vlnggen -- --x-initial-edge --top-module boaflash_cosim \
		boaflash_cosim.v $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }
	test "$$(cut -d, -f2 build/cosim/boaflash_cosim_obj_dir/outputs.h | tr '\n' ' ')" \
		= "/* Generated code: do not edit. */ out_word0 out_word1 out_word2 " \
		|| { echo "vlnggen changed the output word order"; rm -f $@; exit 1; }

# Self-checking bench of the controller and encoder
$(CHECK): tests/logic/check_tb.sv $(RTL)
	mkdir -p $(@D)
	verilator --binary --timing -j 1 --top-module check_tb --Mdir $(@D) -o check_tb $^ \
		> build/logic/check_build.log 2>&1 || { cat build/logic/check_build.log; exit 1; }

logic-check: $(CHECK)
	@$(CHECK) +verilator+quiet > build/logic/check.log; status=$$?; cat build/logic/check.log; \
		test $$status -eq 0 && grep -q '^failures = [0-9]' build/logic/check.log

# Reset test
$(RESET): tests/logic/reset_tb.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s reset_tb -o $@ $^

logic-reset: $(RESET)
	@vvp -n $(RESET) > build/logic/reset.log; status=$$?; cat build/logic/reset.log; \
		test $$status -eq 0 && grep -q '^reset_unknowns = [0-9]' build/logic/reset.log

# Synthesis, no latch allowed
SYNTH := read_slang $(RTL); synth -top boaflash_logic; \
	select -assert-none t:$$_DLATCH* t:$$_SR_* t:$$dlatch t:$$adlatch t:$$sr; \
	tee -q -o build/logic/synth_stat.txt stat; write_json $(NETLIST)

logic-synth: $(NETLIST)

$(NETLIST): $(RTL)
	mkdir -p $(@D)
	yosys -q -l build/logic/synth.log -p '$(SYNTH)'

clean:
	rm -rf build
