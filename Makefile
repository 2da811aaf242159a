# boaflash build and checks

RTL      := rtl/boaflash_logic.sv rtl/boaflash_ctrl.sv rtl/boaflash_enc.sv
COSIM_SO := build/cosim/boaflash_cosim.so
COSIM_LOG_SO := build/cosim/boaflash_cosim_log.so
CHECK    := build/logic/check/check_tb
RESET    := build/logic/reset.vvp
POWER_UP := build/logic/power_up.vvp
NETLIST  := build/logic/boaflash_logic.json
CHECK_LOG   := build/logic/log5/check/check_tb
RESET_LOG   := build/logic/log5/reset.vvp
POWER_UP_LOG := build/logic/log5/power_up.vvp
NETLIST_LOG := build/logic/log5/boaflash_logic.json
CORE_CELLS := cells/core.sp cells/ladder.sp cells/slice.sp cells/preamp.sp cells/trimdac.sp cells/latch.sp
FRONTEND_CELLS := cells/frontend.sp cells/tia.sp cells/bias.sp

.PHONY: all cosim includes logic-check logic-reset logic-reset-log logic-synth pytest test detector clean layout

all: cosim includes $(CHECK) $(RESET) $(POWER_UP) $(NETLIST) $(CHECK_LOG) $(RESET_LOG) $(POWER_UP_LOG) \
	$(NETLIST_LOG) layout

# Bench includes, committed and compared with these copies by signoff's rebuilt check
includes: build/benches/detector_staircase.inc build/benches/offset_staircase.inc \
	build/benches/core_ramp_staircase.inc build/benches/log5_staircase.inc \
	build/benches/wake_stimulus.inc build/benches/wake_log_stimulus.inc

build/benches/detector_staircase.inc: boaflash/staircase.py boaflash/law.py
	mkdir -p $(@D)
	python3 -m boaflash.staircase $@

build/benches/offset_staircase.inc: boaflash/offset.py
	mkdir -p $(@D)
	python3 -m boaflash.offset --include $@

build/benches/core_ramp_staircase.inc: boaflash/core_ramp.py boaflash/staircase.py boaflash/law.py
	mkdir -p $(@D)
	python3 -m boaflash.core_ramp --include $@

build/benches/log5_staircase.inc: boaflash/log5.py boaflash/law_log.py boaflash/staircase.py
	mkdir -p $(@D)
	python3 -m boaflash.log5 --include $@

build/benches/wake_stimulus.inc: boaflash/wake.py boaflash/law.py
	mkdir -p $(@D)
	python3 -m boaflash.wake --include $@

build/benches/wake_log_stimulus.inc: boaflash/wake.py boaflash/law_log.py
	mkdir -p $(@D)
	python3 -m boaflash.wake --variant log5 --include $@

# Tests: the package's own, the logic bench, then the whole sign-off of the core, the front end,
# the detector and the log5 variant
pytest:
	python3 -m pytest -q tests

# Every configuration runs even when one fails, and any failing fails the target.
test: all pytest logic-check
	@status=0; \
	signoff run signoff/core.toml || status=1; \
	signoff run signoff/frontend.toml || status=1; \
	signoff run signoff/boaflash.toml || status=1; \
	signoff run signoff/log5.toml || status=1; \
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

# The log5 model bench at each corner, outside CI with its transistor ramp about every transition
# (MODEL_LOG_TRANSITIONS=1,8,16,24,31 gives CI's ramp), with every table printed
MODEL_LOG_OUT ?= build/signoff/model_log
MODEL_LOG_TRANSITIONS ?= all

.PHONY: model-log

model-log: all
	MODEL_RAMP_TRANSITIONS=$(MODEL_LOG_TRANSITIONS) signoff sim signoff/log5.toml log5_model \
		--corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) --out $(MODEL_LOG_OUT); status=$$?; \
		for corner in $$(echo $(MODEL_CORNERS) | tr , ' '); do \
		cat $(MODEL_LOG_OUT)/spec/log5_model/$$corner/command.log; done; exit $$status

# Logic for d_cosim, 15 comparators (boaflash_cosim) and 31 (boaflash_cosim_log)
#
# vlnggen names its library after the first argument that ends in .v, so the wrapper
# is linked in under that name. It also exits with 0 when the build fails, so the
# library is checked for, and so is the word order of the ports that the decks rely on.
# --x-initial-edge lets the time-zero reset take effect in the first time step
# rather than at the first clock edge.
cosim: $(COSIM_SO) $(COSIM_LOG_SO)

# $(call vlnggen,wrapper,log): the wrapper's library in build/cosim
define vlnggen
	mkdir -p build/cosim
	rm -rf build/cosim/$(1).so build/cosim/$(1).v build/cosim/$(1)_obj_dir
	ln -s ../../rtl/$(1).sv build/cosim/$(1).v
	cd build/cosim && ngspice vlnggen -- --x-initial-edge --top-module $(1) \
		$(1).v $(addprefix ../../,$(RTL)) > $(2) 2>&1
	test -f $@ || { cat build/cosim/$(2); exit 1; }
endef

# $(call word_order,wrapper,header,ports): the generated header lists the ports in this order
define word_order
	test "$$(cut -d, -f2 build/cosim/$(1)_obj_dir/$(2) | tr '\n' ' ')" \
		= "/* Generated code: do not edit. */ $(3) " \
		|| { echo "vlnggen changed the word order in $(2)"; rm -f $@; exit 1; }
endef

$(COSIM_SO): rtl/boaflash_cosim.sv $(RTL)
	$(call vlnggen,boaflash_cosim,vlnggen.log)
	$(call word_order,boaflash_cosim,outputs.h,out_word0 out_word1 out_word2)

$(COSIM_LOG_SO): rtl/boaflash_cosim_log.sv $(RTL)
	$(call vlnggen,boaflash_cosim_log,vlnggen_log.log)
	$(call word_order,boaflash_cosim_log,inputs.h,in_word0 in_word1 in_word2)
	$(call word_order,boaflash_cosim_log,outputs.h,out_word0 out_word1 out_word2 out_word3 out_word4 out_word5)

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

# The logic command bench: the bench around the model, the reset test, then the power-up test. Each
# runs and prints its figures even when another fails, and any failing to run fails the target.
# The reset test's code check has no row of its own, so a code that misses it fails the target.
# $(call logic_bench,bench,reset test,power-up test,log folder)
define logic_bench
	@$(1) +verilator+quiet > $(4)/bench.log; bench=$$?; cat $(4)/bench.log; \
	vvp -n $(2) > $(4)/reset.log; reset=$$?; cat $(4)/reset.log; \
	vvp -n $(3) > $(4)/power_up.log; power_up=$$?; cat $(4)/power_up.log; \
	test $$bench -eq 0 && grep -q '^failures = [0-9]' $(4)/bench.log \
		&& test $$reset -eq 0 && grep -q '^reset_unknowns = [0-9]' $(4)/reset.log \
		&& grep -q '^reset_code_failures = 0$$' $(4)/reset.log \
		&& test $$power_up -eq 0 && grep -q '^power_up_cal_edges_clocked = [0-9]' $(4)/power_up.log
endef

logic: $(LOGIC_TB) $(RESET) $(POWER_UP)
	$(call logic_bench,$(LOGIC_TB),$(RESET),$(POWER_UP),build/logic)

# The same for the log5 variant: the bench for 31 comparators on the log law, then the
# 31-comparator reset and power-up tests.
LOGIC_TB_LOG := build/logic/log5/bench/logic_tb

.PHONY: logic-log

$(LOGIC_TB_LOG): tests/logic/logic_tb.sv $(MODEL) $(RTL)
	mkdir -p $(@D)
	verilator --binary --timing -j 1 -GCOMPARATORS=31 --top-module logic_tb --Mdir $(@D) -o logic_tb $^ \
		> $(@D)/build.log 2>&1 || { cat $(@D)/build.log; exit 1; }

logic-log: $(LOGIC_TB_LOG) $(RESET_LOG) $(POWER_UP_LOG)
	$(call logic_bench,$(LOGIC_TB_LOG),$(RESET_LOG),$(POWER_UP_LOG),build/logic/log5)

# Self-checking bench of the controller and encoder, for 15 comparators and for 31 (log5)
$(CHECK): tests/logic/check_tb.sv $(RTL)
	mkdir -p $(@D)
	verilator --binary --timing -j 1 --top-module check_tb --Mdir $(@D) -o check_tb $^ \
		> build/logic/check_build.log 2>&1 || { cat build/logic/check_build.log; exit 1; }

$(CHECK_LOG): tests/logic/check_tb.sv $(RTL)
	mkdir -p $(@D)
	verilator --binary --timing -j 1 -GCOMPARATORS=31 --top-module check_tb --Mdir $(@D) -o check_tb $^ \
		> build/logic/log5/check_build.log 2>&1 || { cat build/logic/log5/check_build.log; exit 1; }

# Both counts run even when one fails, and a failure in either fails the target.
logic-check: $(CHECK) $(CHECK_LOG)
	@echo "15 comparators"; $(CHECK) +verilator+quiet > build/logic/check.log; status=$$?; \
	cat build/logic/check.log; \
	echo "31 comparators"; $(CHECK_LOG) +verilator+quiet > build/logic/log5/check.log; status_log=$$?; \
	cat build/logic/log5/check.log; \
	test $$status -eq 0 && grep -q '^failures = 0$$' build/logic/check.log \
		&& test $$status_log -eq 0 && grep -q '^failures = 0$$' build/logic/log5/check.log

# $(call icarus,top,options): the bench and the RTL in Icarus
define icarus
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s $(1) $(2) -o $@ $^
endef

# Reset test, for 15 comparators and for 31 (log5). The log5 target has no row to judge its
# figures yet, so it fails on any unknown output or wrong code itself.
$(RESET): tests/logic/reset_tb.sv $(RTL)
	$(call icarus,reset_tb)

$(RESET_LOG): tests/logic/reset_tb.sv $(RTL)
	$(call icarus,reset_tb,-Preset_tb.COMPARATORS=31)

# Power-up test, for 15 comparators and for 31 (log5)
$(POWER_UP): tests/logic/power_up_tb.sv $(RTL)
	$(call icarus,power_up_tb)

$(POWER_UP_LOG): tests/logic/power_up_tb.sv $(RTL)
	$(call icarus,power_up_tb,-Ppower_up_tb.COMPARATORS=31)

logic-reset: $(RESET)
	@vvp -n $(RESET) > build/logic/reset.log; status=$$?; cat build/logic/reset.log; \
		test $$status -eq 0 && grep -q '^reset_unknowns = [0-9]' build/logic/reset.log

logic-reset-log: $(RESET_LOG)
	@vvp -n $(RESET_LOG) > build/logic/log5/reset_test.log; status=$$?; cat build/logic/log5/reset_test.log; \
		test $$status -eq 0 && grep -q '^reset_unknowns = 0$$' build/logic/log5/reset_test.log \
		&& grep -q '^reset_code_failures = 0$$' build/logic/log5/reset_test.log

# Synthesis, no latch allowed: $(call synth,chparam options,folder). Yosys's own reader, because
# read_slang takes no flop with both an asynchronous set and clear (the sleep synchroniser's).
synth = read_verilog -sv $(RTL); $(if $(1),chparam $(1) boaflash_logic;) synth -top boaflash_logic; \
	select -assert-none t:$$_DLATCH* t:$$_SR_* t:$$dlatch t:$$adlatch t:$$sr; \
	tee -q -o $(2)/synth_stat.txt stat; write_json $(2)/boaflash_logic.json

logic-synth: $(NETLIST) $(NETLIST_LOG)

$(NETLIST): $(RTL)
	mkdir -p $(@D)
	yosys -q -l $(@D)/synth.log -p '$(call synth,,$(@D))'

$(NETLIST_LOG): $(RTL)
	mkdir -p $(@D)
	yosys -q -l $(@D)/synth.log -p '$(call synth,-set COMPARATORS 31,$(@D))'

clean:
	rm -rf build

# Records outside CI: the corners' crossings, and twenty mismatch samples a corner.
# Each keeps going past a missed row, writes its tables, and then fails with the simulation.
JOBS ?= 3
CROSSINGS_OUT ?= build/signoff/crossings
MISMATCH_OUT ?= build/signoff/mismatch
MISMATCH_SAMPLES ?= 20
CROSSING_BENCHES := tia_loop tia_step tia_dc tia_offset tia_noise bias_start preamp_op trim_sign
CROSSINGS := ff_hot_1v7,ss_hot,ff_cold,ss_cold_rc_low,ff_hot_rc_high,sf,fs,fs_hot
OFFSET_CROSSINGS := ss_hot,sf,fs,fs_hot

.PHONY: crossings crossings-log mismatch

crossings: all
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		-j $(JOBS) --out $(CROSSINGS_OUT)/blocks; blocks=$$?; \
	signoff sim crossings/crossings.toml offset --corner $(OFFSET_CROSSINGS) --samples 0 \
		-j $(JOBS) --out $(CROSSINGS_OUT)/offset; offset=$$?; \
	python3 -m boaflash.values corners $(CROSSINGS_OUT)/blocks/spec/values.csv \
		$(CROSSINGS_OUT)/offset/spec/values.csv > $(CROSSINGS_OUT)/table.txt \
		&& cat $(CROSSINGS_OUT)/table.txt && test $$blocks -eq 0 && test $$offset -eq 0

# The log5 ladder's tap check at the same crossings; the slices, front end and logic are the 4-bit
# variant's, whose crossings `make crossings` takes.
crossings-log: all
	signoff sim crossings/log5.toml ladder_taps_log --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
		--out $(CROSSINGS_OUT)/log5

mismatch: all
	signoff sim signoff/boaflash.toml offset tia_dc --samples $(MISMATCH_SAMPLES) -j $(JOBS) \
		--out $(MISMATCH_OUT); status=$$?; \
	{ python3 -m boaflash.values spread $(MISMATCH_OUT)/spec/values.csv \
		&& python3 -m boaflash.values comparators $(MISMATCH_OUT)/spec/values.csv; } \
		> $(MISMATCH_OUT)/tables.txt && cat $(MISMATCH_OUT)/tables.txt && test $$status -eq 0

# Records of the log5 variant outside CI: the full detector (four samples a code) at every
# corner, and its short bench on a few fixed mismatch draws a corner
DETECTOR_LOG_OUT ?= build/signoff/detector_log
MISMATCH_LOG_OUT ?= build/signoff/mismatch_log
MISMATCH_LOG_SAMPLES ?= 3
LOG_CORNERS ?= tt,ss_cold,ff_hot

.PHONY: detector-log mismatch-log

detector-log: all
	signoff sim records/log5.toml detector_log --corner $(LOG_CORNERS) --samples 0 -j $(JOBS) \
		--out $(DETECTOR_LOG_OUT); status=$$?; for corner in $$(echo $(LOG_CORNERS) | tr , ' '); do \
		cat $(DETECTOR_LOG_OUT)/spec/detector_log/$$corner/command.log; done; exit $$status

mismatch-log: all
	signoff sim records/log5.toml log5 --samples $(MISMATCH_LOG_SAMPLES) -j $(JOBS) \
		--out $(MISMATCH_LOG_OUT); status=$$?; \
	python3 -m boaflash.values spread $(MISMATCH_LOG_OUT)/spec/values.csv > $(MISMATCH_LOG_OUT)/tables.txt \
		&& cat $(MISMATCH_LOG_OUT)/tables.txt && test $$status -eq 0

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

# The logic through the stock OpenROAD flow into build/flow (15 comparators) or build/flow_log
# (31), timed at the slow and fast corners
.PHONY: flow flow-log

flow:
	python3 flow/run.py

flow-log:
	python3 flow/run.py --comparators 31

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

# The log5 datasheet plots from `make detector-log`
PLOT_LOG ?= $(DETECTOR_LOG_OUT)

.PHONY: plots-log

plots-log:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib==3.11.2
	python3 -m boaflash.plots --detector-log $(PLOT_LOG) --out doc

# The sleep mode's timing diagram and average power from the wake runs of `make test`
.PHONY: plots-sleep

plots-sleep:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib==3.11.2
	python3 -m boaflash.plots --sleep $(PLOT_RUN) --out doc

# The model's benches are built with everything else, for the model and logic benches under signoff
all: $(MODEL_TB) $(LOGIC_TB) $(LED_TB)

# Model sweeps: the model bench's block simulations with mismatch, and the model's linearity on
# each draw's parameters (outside CI), for the 4-bit detector (model/sweeps.toml) and for log5
# (model/sweeps_log.toml); SWEEPS_VARIANTS=log5 runs one. The tables are written even when a
# simulation failed, and the target then fails.
LINEARITY_TB  := build/model/linearity_tb
SWEEPS_OUT    ?= build/signoff/model_sweeps
SWEEPS_LOG_OUT ?= build/signoff/model_sweeps_log
SWEEPS_SAMPLES ?= 20
SWEEPS_CORNERS ?= tt,ss_cold,ff_hot
SWEEPS_JOBS   ?= 5
SWEEPS_VARIANTS ?= boaflash log5

# $(call sweep,config,out,variant): the draws' block simulations, then their tables
sweep = signoff sim $(1) model_blocks --corner $(SWEEPS_CORNERS) --samples $(SWEEPS_SAMPLES) \
	-j $(SWEEPS_JOBS) --out $(2) || status=1; \
	python3 -m boaflash.model_sweeps tables $(2) --variant $(3) --corners $(SWEEPS_CORNERS) \
	--samples $(SWEEPS_SAMPLES) || status=1;

.PHONY: linearity-tb model-sweeps

linearity-tb: $(LINEARITY_TB)

$(LINEARITY_TB): model/linearity_tb.sv model/bench.svh $(MODEL) $(RTL)
	mkdir -p $(@D)
	verilator --binary --timing -j 1 --top-module linearity_tb --Mdir $(@D)/linearity_obj -o ../linearity_tb -Imodel $(filter %.sv,$^) \
		> $(@D)/linearity_build.log 2>&1 || { cat $(@D)/linearity_build.log; exit 1; }

model-sweeps: all $(LINEARITY_TB)
	status=0; \
	$(if $(filter boaflash,$(SWEEPS_VARIANTS)),$(call sweep,model/sweeps.toml,$(SWEEPS_OUT),boaflash)) \
	$(if $(filter log5,$(SWEEPS_VARIANTS)),$(call sweep,model/sweeps_log.toml,$(SWEEPS_LOG_OUT),log5)) \
	exit $$status

# The log5 variant's model benches: the same sources for 31 comparators on the log law, built with
# everything else for log5_model. The LED loop runs by default on the ideal 31-comparator case;
# LED_LOG_PARAMS takes the parameters that a log5_model run wrote.
MODEL_LOG_DIR  := build/model/log5
MODEL_TB_LOG   := $(MODEL_LOG_DIR)/model_tb
LINEARITY_TB_LOG := $(MODEL_LOG_DIR)/linearity_tb
LED_TB_LOG     := $(MODEL_LOG_DIR)/led_loop_tb
LED_LOG_PARAMS ?= tests/cases/model_params_log5_ideal.txt
LED_LOG_OUT    ?= build/led_loop_log

.PHONY: model-tb-log linearity-tb-log led-loop-tb-log led-loop-log

model-tb-log: $(MODEL_TB_LOG)
linearity-tb-log: $(LINEARITY_TB_LOG)
led-loop-tb-log: $(LED_TB_LOG)
all: $(MODEL_TB_LOG) $(LED_TB_LOG)
model-sweeps: $(LINEARITY_TB_LOG)

$(MODEL_LOG_DIR)/%: model/%.sv model/bench.svh $(MODEL) $(RTL)
	mkdir -p $(@D)
	verilator --binary --timing -j 1 -GCOMPARATORS=31 --top-module $* --Mdir $(@D)/$*_obj -o ../$* -Imodel \
		$(filter %.sv,$^) > $(@D)/$*_build.log 2>&1 || { cat $(@D)/$*_build.log; exit 1; }

led-loop-log: $(LED_TB_LOG)
	test -f $(LED_LOG_PARAMS) || { echo "no model parameters at $(LED_LOG_PARAMS)"; exit 1; }
	mkdir -p $(LED_LOG_OUT)
	$(LED_TB_LOG) +verilator+quiet +params=$(LED_LOG_PARAMS) +out=$(LED_LOG_OUT)/led_loop.txt \
		+trace=$(LED_LOG_OUT)/trace.csv
	grep -v '^start ' $(LED_LOG_OUT)/led_loop.txt
