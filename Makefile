# boaflash build and checks

RTL      := rtl/boaflash_logic.sv rtl/boaflash_ctrl.sv rtl/boaflash_enc.sv
COSIM_SO := build/cosim/boaflash_cosim.so
CHECK    := build/logic/check/check_tb
RESET    := build/logic/reset.vvp
NETLIST  := build/logic/boaflash_logic.json
CORE_CELLS := cells/core.sp cells/ladder.sp cells/slice.sp cells/preamp.sp cells/trimdac.sp cells/latch.sp
FRONTEND_CELLS := cells/frontend.sp cells/tia.sp cells/bias.sp

.PHONY: all cosim includes logic-check logic-reset logic-synth pytest test detector clean layout

all: cosim includes $(CHECK) $(RESET) $(NETLIST) layout

# Bench includes, committed and compared with these copies by signoff's rebuilt check
includes: build/benches/detector_staircase.inc build/benches/offset_staircase.inc \
	build/benches/core_ramp_staircase.inc

build/benches/detector_staircase.inc: boaflash/staircase.py boaflash/law.py
	mkdir -p $(@D)
	python3 -m boaflash.staircase $@

build/benches/offset_staircase.inc: boaflash/offset.py
	mkdir -p $(@D)
	python3 -m boaflash.offset --include $@

build/benches/core_ramp_staircase.inc: boaflash/core_ramp.py boaflash/staircase.py boaflash/law.py
	mkdir -p $(@D)
	python3 -m boaflash.core_ramp --include $@

# Tests: the package's own, the logic bench, then the whole sign-off of the core, the front end
# and the detector
pytest:
	python3 -m pytest -q tests

# Every configuration runs even when one fails, and any failing fails the target.
test: all pytest logic-check
	@status=0; \
	signoff run signoff/core.toml || status=1; \
	signoff run signoff/frontend.toml || status=1; \
	signoff run signoff/boaflash.toml || status=1; \
	exit $$status

# Main job: the detector at typical, with the samples' codes and the transitions
detector: all
	signoff sim signoff/boaflash.toml detector --corner tt --samples 0
	@cat build/signoff/boaflash.sim.detector/spec/detector/tt/post.log

# Model benches at each corner: the block simulations, the model against the law with the LED
# loop (model_law), and the model's transitions in photocurrent with the front end and core's
# own about them (model), with every table printed; led-loop reads the parameters written at tt.
MODEL_CORNERS ?= tt,ss_cold,ff_hot
MODEL_OUT ?= build/signoff/model

.PHONY: model

model: all model-tb
	signoff sim signoff/boaflash.toml model model_law --corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) \
		--out $(MODEL_OUT); status=$$?; for bench in model model_law; do \
		for corner in $$(echo $(MODEL_CORNERS) | tr , ' '); do \
		cat $(MODEL_OUT)/spec/$$bench/$$corner/command.log; done; done; exit $$status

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

# Real-number model, its transitions under the logic, and the logic's bench around it
MODEL    := model/boaflash_model.sv
MODEL_TB := build/model/model_tb
LOGIC_TB := build/logic/bench/logic_tb

.PHONY: model-tb logic

model-tb: $(MODEL_TB)

$(MODEL_TB): model/model_tb.sv model/bench.svh $(MODEL) $(RTL)
	mkdir -p $(@D)
	verilator --binary --timing -j 1 --top-module model_tb --Mdir $(@D)/obj -o ../model_tb -Imodel $(filter %.sv,$^) \
		> $(@D)/build.log 2>&1 || { cat $(@D)/build.log; exit 1; }

$(LOGIC_TB): tests/logic/logic_tb.sv $(MODEL) $(RTL)
	mkdir -p $(@D)
	verilator --binary --timing -j 1 --top-module logic_tb --Mdir $(@D) -o logic_tb $^ \
		> $(@D)/build.log 2>&1 || { cat $(@D)/build.log; exit 1; }

# The logic command bench: the bench around the model, then the reset test. Both run and
# print their figures even when one fails, and either failing to run fails the target. The
# reset test's code check has no row of its own, so a code that misses it fails the target.
logic: $(LOGIC_TB) $(RESET)
	@$(LOGIC_TB) +verilator+quiet > build/logic/bench.log; bench=$$?; cat build/logic/bench.log; \
	vvp -n $(RESET) > build/logic/reset.log; reset=$$?; cat build/logic/reset.log; \
	test $$bench -eq 0 && grep -q '^failures = [0-9]' build/logic/bench.log \
		&& test $$reset -eq 0 && grep -q '^reset_unknowns = [0-9]' build/logic/reset.log \
		&& grep -q '^reset_code_failures = 0$$' build/logic/reset.log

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

# Records outside CI: the corners' crossings, and twenty mismatch samples a corner.
# Each keeps going past a missed row, writes its tables, and then fails with the simulation.
JOBS ?= 3
CROSSINGS_OUT ?= build/signoff/crossings
MISMATCH_OUT ?= build/signoff/mismatch
MISMATCH_SAMPLES ?= 20
CROSSING_BENCHES := tia_loop tia_step tia_dc tia_noise bias_start preamp_op trim_sign
CROSSINGS := ff_hot_1v7,ss_hot,ff_cold,ss_cold_rc_low,ff_hot_rc_high,sf,fs,fs_hot
OFFSET_CROSSINGS := ss_hot,sf,fs,fs_hot

.PHONY: crossings mismatch

crossings: all
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		-j $(JOBS) --out $(CROSSINGS_OUT)/blocks; blocks=$$?; \
	signoff sim crossings/crossings.toml offset --corner $(OFFSET_CROSSINGS) --samples 0 \
		-j $(JOBS) --out $(CROSSINGS_OUT)/offset; offset=$$?; \
	python3 -m boaflash.values corners $(CROSSINGS_OUT)/blocks/spec/values.csv \
		$(CROSSINGS_OUT)/offset/spec/values.csv > $(CROSSINGS_OUT)/table.txt \
		&& cat $(CROSSINGS_OUT)/table.txt && test $$blocks -eq 0 && test $$offset -eq 0

mismatch: all
	signoff sim signoff/boaflash.toml offset tia_dc --samples $(MISMATCH_SAMPLES) -j $(JOBS) \
		--out $(MISMATCH_OUT); status=$$?; \
	{ python3 -m boaflash.values spread $(MISMATCH_OUT)/spec/values.csv \
		&& python3 -m boaflash.values comparators $(MISMATCH_OUT)/spec/values.csv; } \
		> $(MISMATCH_OUT)/tables.txt && cat $(MISMATCH_OUT)/tables.txt && test $$status -eq 0

# Comparator core and front end layouts, and the netlists that the benches simulate
#
# signoff's extraction (Magic, capacitance only) writes every finger as a device and every pair
# of nets as a capacitor. The benches simulate both netlists reduced by boaflash.reduce. The extraction
# itself runs with the configurations' own netlist unset, since that is what it makes.
layout: build/layout/core.gds build/layout/core_reduced.spice build/layout/frontend.gds \
	build/layout/frontend_reduced.spice

build/layout/core.gds: layout/core.py layout/draw.py
	mkdir -p $(@D)
	python3 layout/core.py $@

build/layout/frontend.gds: layout/frontend.py layout/draw.py
	mkdir -p $(@D)
	python3 layout/frontend.py $@

build/layout/frontend_reduced.spice: build/layout/frontend.gds boaflash/reduce.py $(FRONTEND_CELLS)
	signoff extract signoff/frontend.toml frontend -D frontend_netlist= --out build/layout/extract_frontend \
		> build/layout/extract_frontend.log 2>&1 \
		|| { cat build/layout/extract_frontend.log; exit 1; }
	python3 -m boaflash.reduce build/extracted/frontend.spice $@

build/layout/core_reduced.spice: build/layout/core.gds boaflash/reduce.py $(CORE_CELLS)
	signoff extract signoff/core.toml core -D core_netlist= --out build/layout/extract \
		> build/layout/extract.log 2>&1 \
		|| { cat build/layout/extract.log; exit 1; }
	python3 -m boaflash.reduce build/extracted/core.spice $@

# The ladder's ground drop on a resistance extraction of the core, at tt (outside CI)
VSS_DROP_OUT ?= build/signoff/vss_drop

.PHONY: vss-drop

vss-drop: layout
	signoff sim layout/core_rc.toml ladder_taps --corner tt --samples 0 --out $(VSS_DROP_OUT)

# The logic through the stock OpenROAD flow into build/flow, timed at the slow and fast corners
.PHONY: flow

flow:
	python3 flow/run.py

# LED loop on the model
#
# The loop runs on the parameters that the model_law bench wrote from its block simulations, by
# default those of its run at tt by `make model`.
LED_TB     := build/model/led_loop_tb
LED_PARAMS ?= $(MODEL_OUT)/spec/model_law/tt/model_params.txt
LED_OUT    ?= build/led_loop

.PHONY: led-loop-tb led-loop

led-loop-tb: $(LED_TB)

$(LED_TB): model/led_loop_tb.sv model/bench.svh $(MODEL) $(RTL)
	mkdir -p $(@D)
	verilator --binary --timing -j 1 --top-module led_loop_tb --Mdir $(@D)/led_obj -o ../led_loop_tb -Imodel $(filter %.sv,$^) \
		> $(@D)/led_build.log 2>&1 || { cat $(@D)/led_build.log; exit 1; }

led-loop: $(LED_TB)
	test -f $(LED_PARAMS) || { echo "no model parameters at $(LED_PARAMS): run the model bench first"; exit 1; }
	mkdir -p $(LED_OUT)
	$(LED_TB) +verilator+quiet +params=$(LED_PARAMS) +out=$(LED_OUT)/led_loop.txt +trace=$(LED_OUT)/trace.csv
	grep -v '^start ' $(LED_OUT)/led_loop.txt

# Datasheet plots from the runs' own outputs: by default those of `make test` and `make led-loop`
PLOT_RUN ?= build/signoff/boaflash
PLOT_LED ?= $(LED_OUT)

.PHONY: plots

plots:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib==3.11.2
	python3 -m boaflash.plots --detector $(PLOT_RUN) --tia $(PLOT_RUN) --led $(PLOT_LED) --out doc

# The model's benches are built with everything else, for the model and logic benches under signoff
all: $(MODEL_TB) $(LOGIC_TB) $(LED_TB)

# Model sweeps: the model bench's block simulations with mismatch, and the model's linearity on
# each draw's parameters (outside CI). The tables are written even when a simulation failed, and
# the target then fails.
LINEARITY_TB  := build/model/linearity_tb
SWEEPS_OUT    ?= build/signoff/model_sweeps
SWEEPS_SAMPLES ?= 20
SWEEPS_CORNERS ?= tt,ss_cold,ff_hot
SWEEPS_JOBS   ?= 5

.PHONY: linearity-tb model-sweeps

linearity-tb: $(LINEARITY_TB)

$(LINEARITY_TB): model/linearity_tb.sv model/bench.svh $(MODEL) $(RTL)
	mkdir -p $(@D)
	verilator --binary --timing -j 1 --top-module linearity_tb --Mdir $(@D)/linearity_obj -o ../linearity_tb -Imodel $(filter %.sv,$^) \
		> $(@D)/linearity_build.log 2>&1 || { cat $(@D)/linearity_build.log; exit 1; }

model-sweeps: all $(LINEARITY_TB)
	signoff sim model/sweeps.toml model_blocks --corner $(SWEEPS_CORNERS) --samples $(SWEEPS_SAMPLES) \
		-j $(SWEEPS_JOBS) --out $(SWEEPS_OUT); status=$$?; \
	python3 -m boaflash.model_sweeps tables $(SWEEPS_OUT) --corners $(SWEEPS_CORNERS) \
		--samples $(SWEEPS_SAMPLES) && test $$status -eq 0
