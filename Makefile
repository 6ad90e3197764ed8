ROOT    := $(CURDIR)
BUILD   := $(ROOT)/build
NGSPICE ?= ngspice

CTRL_SRC  := $(ROOT)/rtl/hemcyc_ctrl.sv
COSIM_SRC := $(ROOT)/rtl/hemcyc_cosim.sv $(CTRL_SRC)
PAIR_SRC  := $(ROOT)/rtl/hemcyc_pair_cosim.sv $(CTRL_SRC)
PHASE_INC := $(ROOT)/rtl/hemcyc_phases.svh

MODEL_SRC := $(ROOT)/model/hemcyc_model.sv $(ROOT)/model/model_bench.sv

.PHONY: all cosim model rtl-test cosim-smoke clean

all: cosim model

cosim: $(BUILD)/hemcyc_cosim.so $(BUILD)/hemcyc_pair_cosim.so

# vlnggen names its output after a .v source, so with .sv sources it writes ".so". The port
# order of the d_cosim instance's subcircuit follows the member order of the verilated class, which
# is checked here because Verilator sorts ports by width. One column's controller for the column
# benches, and both controllers of the pair bench in one library for one d_cosim instance.
$(BUILD)/hemcyc_cosim.so: $(COSIM_SRC) $(PHASE_INC)
$(BUILD)/hemcyc_cosim.so: DIR := $(BUILD)/cosim
$(BUILD)/hemcyc_cosim.so: PORTS := din,6,0 dout,14,0 dwn,31,0 dpn,31,0
$(BUILD)/hemcyc_cosim.so: SUBCKT := rtl/hemcyc_ctrl.sp
$(BUILD)/hemcyc_pair_cosim.so: $(PAIR_SRC) $(PHASE_INC)
$(BUILD)/hemcyc_pair_cosim.so: DIR := $(BUILD)/pair-cosim
$(BUILD)/hemcyc_pair_cosim.so: PORTS := din,8,0 dout_a,14,0 dout_b,14,0 dwn_a,31,0 dpn_a,31,0 dwn_b,31,0 dpn_b,31,0
$(BUILD)/hemcyc_pair_cosim.so: SUBCKT := rtl/hemcyc_ctrl_pair.sp

$(BUILD)/hemcyc_cosim.so $(BUILD)/hemcyc_pair_cosim.so:
	rm -rf $(DIR)
	mkdir -p $(DIR)
	cd $(DIR) && $(NGSPICE) vlnggen -- --build-jobs 2 --top-module $(basename $(notdir $@)) \
		-I$(ROOT)/rtl $(filter %.sv,$^) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(DIR)/.so || { cat $(DIR)/vlnggen.log; exit 1; }
	test "$$(sed -n 's/^VL_DATA([0-9]*,\(.*\))$$/\1/p' $(DIR)/_obj_dir/inputs.h \
		$(DIR)/_obj_dir/outputs.h | tr '\n' ' ')" = "$(PORTS) " \
		|| { echo "d_cosim port order differs from $(SUBCKT)"; exit 1; }
	mv $(DIR)/.so $@

# the real-number model around the controller, compiled once for the model's command benches
model: $(BUILD)/model/model_bench

$(BUILD)/model/model_bench: $(CTRL_SRC) $(PHASE_INC) $(MODEL_SRC)
	rm -rf $(BUILD)/model
	mkdir -p $(BUILD)/model
	verilator --binary --timing --timescale 1ns/1ps -j 2 --top-module model_bench -I$(ROOT)/rtl \
		--Mdir $(BUILD)/model -o model_bench $(CTRL_SRC) $(MODEL_SRC) > $(BUILD)/model/verilator.log 2>&1 \
		|| { cat $(BUILD)/model/verilator.log; exit 1; }

# the controller's word table is generated from the phase table and committed
$(PHASE_INC): benches/phase_pwl.py
	python3 benches/phase_pwl.py sv > $@

rtl-test: $(PHASE_INC)
	mkdir -p $(BUILD)/rtl-test
	iverilog -g2012 -I $(ROOT)/rtl -o $(BUILD)/rtl-test/ctrl_seq_tb.vvp $(CTRL_SRC) $(ROOT)/rtl/ctrl_seq_tb.sv
	cd $(BUILD)/rtl-test && vvp -n ctrl_seq_tb.vvp

# signoff replaces $ROOT in a deck and its includes, and a plain run gets copies with it filled in
cosim-smoke: $(BUILD)/hemcyc_cosim.so
	rm -rf $(BUILD)/cosim-smoke
	mkdir -p $(BUILD)/cosim-smoke
	sed 's|\$$ROOT|$(ROOT)|g' rtl/hemcyc_ctrl.sp > $(BUILD)/cosim-smoke/hemcyc_ctrl.sp
	sed -e 's|\$$ROOT/rtl/hemcyc_ctrl.sp|hemcyc_ctrl.sp|' -e 's|\$$ROOT|$(ROOT)|g' \
		tests/cosim_smoke.sp > $(BUILD)/cosim-smoke/cosim_smoke.sp
	cd $(BUILD)/cosim-smoke && $(NGSPICE) -b cosim_smoke.sp > cosim_smoke.log 2>&1; \
		status=$$?; sed -n '/^sr closings on P/,/^cosim smoke/p' cosim_smoke.log; \
		exit $$status

# the controller through the kit's stock OpenROAD flow, in build/flow
.PHONY: flow
flow:
	python3 flow/ctrl_flow.py

clean:
	rm -rf $(BUILD)/cosim $(BUILD)/hemcyc_cosim.so $(BUILD)/pair-cosim $(BUILD)/hemcyc_pair_cosim.so $(BUILD)/model \
		$(BUILD)/rtl-test $(BUILD)/cosim-smoke $(BUILD)/benches $(BUILD)/layout $(BUILD)/flow

# bench includes made from the phase table
BENCH_INC := $(BUILD)/benches/word.inc $(BUILD)/benches/settle.inc $(BUILD)/benches/offset.inc \
	$(BUILD)/benches/sampling.inc $(BUILD)/benches/leak.inc $(BUILD)/benches/inject.inc \
	$(BUILD)/benches/char.inc $(BUILD)/benches/taps.inc $(BUILD)/benches/edges.inc

.PHONY: benches unit test

benches: $(BENCH_INC)

$(BUILD)/benches/word.inc: benches/phase_pwl.py
	mkdir -p $(dir $@)
	python3 benches/phase_pwl.py word > $@

# ota_settle: three first cycles back to back, VR = +Vref, +Vref and -Vref, with P's moves at the
# parameter p_move, and the same with PHB and PHC held three clocks each
SETTLE_CYCLE = ph1 ph2 ph3 ph4 ph5$(1) ph6$(1) ph7 ph8 ph9 pha phb$(2) phc$(2)

$(BUILD)/benches/settle.inc: benches/phase_pwl.py Makefile
	mkdir -p $(dir $@)
	python3 benches/phase_pwl.py pwl --prefix conv_ --p-move p_move idle:16 $(call SETTLE_CYCLE,p) $(call SETTLE_CYCLE,p) \
		$(call SETTLE_CYCLE,n) > $@
	python3 benches/phase_pwl.py pwl --prefix held_ idle:16 $(call SETTLE_CYCLE,p,:3) $(call SETTLE_CYCLE,p,:3) \
		$(call SETTLE_CYCLE,n,:3) >> $@
	python3 benches/phase_pwl.py select held held_ conv_ >> $@

$(BUILD)/benches/offset.inc: benches/phase_pwl.py Makefile
	mkdir -p $(dir $@)
	python3 benches/phase_pwl.py pwl idle:2 ph1 ph2:2 > $@

$(BUILD)/benches/sampling.inc: benches/phase_pwl.py Makefile
	mkdir -p $(dir $@)
	python3 benches/phase_pwl.py pwl idle ph9 pha phb phc ph1 ph2 ph3 > $@

$(BUILD)/benches/leak.inc: benches/phase_pwl.py Makefile
	mkdir -p $(dir $@)
	python3 benches/phase_pwl.py pwl idle ph3 ph4 ph5z ph6z ph7 ph8 ph9 pha phb > $@

$(BUILD)/benches/inject.inc: benches/phase_pwl.py Makefile
	mkdir -p $(dir $@)
	python3 benches/phase_pwl.py pwl idle:16 ph1 ph2 ph3 ph4 ph5z ph6z ph7 ph8 ph9 pha phb phc ph4:2 > $@

# tap1 and tap2 from the array's edge, for every bench that clocks the comparator or the controller
$(BUILD)/benches/taps.inc: benches/phase_pwl.py
	mkdir -p $(dir $@)
	python3 benches/phase_pwl.py taps > $@

# edges: every word change of the table, VR at +Vref, -Vref and 0, back to back and into idle
$(BUILD)/benches/edges.inc: benches/phase_pwl.py Makefile
	mkdir -p $(dir $@)
	python3 benches/phase_pwl.py edges idle:2 ph1 ph2 ph3 ph4 ph5p ph6p ph7 ph8 ph9 pha phb phc idle \
		ph1 ph2 ph3 ph4 ph5n ph6n ph7 ph8 ph9 pha phb phc ph4 ph5z ph6z ph7 ph8 ph9 pha phb phc ph1 > $@

# the model's characterisation: residues at zero input through one cycle with VR = 0
$(BUILD)/benches/char.inc: benches/phase_pwl.py Makefile
	mkdir -p $(dir $@)
	python3 benches/phase_pwl.py pwl idle:2 ph1 ph2 ph3 ph4 ph5z ph6z ph7 ph8 ph9 pha phb phc > $@

unit:
	python3 -m pytest -q tests

# amp's layout, from IHP's PCells; the PNG in doc/ is a copy of the one drawn here
.PHONY: layout layout-png

layout: $(BUILD)/layout/amp.gds

$(BUILD)/layout/amp.gds: layout/amp.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/amp.py

layout-png: $(BUILD)/layout/amp.gds
	cp $(BUILD)/layout/amp.png doc/amp_layout.png

# every configuration in signoff/, whole, one after the other; only SIGNOFF PASS is signed off
test:
	$(MAKE) -j4 cosim model benches layout
	$(MAKE) -j3 unit rtl-test cosim-smoke
	@echo "open items, from signoff/pending:"; cat signoff/pending
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || status=1; done; exit $$status

# recorded runs, outside CI; results go to doc/design_notes.md
.PHONY: record-b2b record-ron record-leak record-inject

record-b2b: cosim benches
	signoff sim signoff/hemcyc.toml adc_b2b --corner tt

record-ron:
	signoff sim signoff/hemcyc.toml ron --corner ss_cold

record-leak: benches
	signoff sim signoff/hemcyc.toml leak --corner ff_hot

# the injection bench runs from a configuration of its own, so CI never runs it
record-inject: benches
	mkdir -p $(BUILD)/record
	printf 'include = "signoff/hemcyc.toml"\n\n[[bench]]\nname = "inject"\ndeck = "benches/inject.sp"\nminutes = 60\n' \
		> $(BUILD)/record/inject.toml
	signoff sim $(BUILD)/record/inject.toml inject --corner ff_hot --out $(BUILD)/signoff/inject.ff_hot
	signoff sim $(BUILD)/record/inject.toml inject --corner ss_cold --out $(BUILD)/signoff/inject.ss_cold

# CPU time of one whole-column conversion (adc_dc at tt, vid = 0): ngspice's profile of the transistor
# run, and the bench's own CPU figures
.PHONY: record-cpu record-taps-ends

record-cpu: cosim model benches
	signoff sim signoff/hemcyc.toml adc_dc --corner tt --at vid=0
	grep -h "Total analysis time\|timepoints\|Total iterations\|Transient load time" \
		build/signoff/hemcyc.sim.adc_dc/spec/adc_dc/tt*/transistor/adc_dc.log
	grep -h "^cpu_" build/signoff/hemcyc.sim.adc_dc/spec/adc_dc/tt*/command.log

# the column at each end of its timing requirement on tap1 and tap2: late taps at ss_cold, early at ff_hot
record-taps-ends: cosim model benches
	signoff sim signoff/hemcyc.toml adc_dc --corner ss_cold --at vid=0.32 --at tap1_delay=0.6n \
		--at tap2_delay=1.2n --out $(BUILD)/record/taps_late
	signoff sim signoff/hemcyc.toml adc_dc --corner ff_hot --at vid=0.32 --at tap1_delay=0.3n \
		--at tap2_delay=0.6n --out $(BUILD)/record/taps_early

# settling with tap1, tap2 and P at the late and at the early end of the timing requirement, at ss_cold
.PHONY: record-settle-ends

record-settle-ends: benches layout
	signoff sim signoff/hemcyc.toml ota_settle --corner ss_cold --at tap1_delay=0.6n --at tap2_delay=1.2n \
		--at p_move=3.0n --out $(BUILD)/record/settle_late
	signoff sim signoff/hemcyc.toml ota_settle --corner ss_cold --at tap1_delay=0.3n --at tap2_delay=0.6n \
		--at p_move=0.8n --out $(BUILD)/record/settle_early

# operating point and crossing corners, outside CI
.PHONY: record-op record-crossings

record-op: benches
	signoff sim signoff/hemcyc.toml ota_op --corner ss_cold --schematic
	grep -h "margin" build/signoff/hemcyc.sim.ota_op/spec/ota_op/ss_cold/run.log

record-crossings:
	benches/crossings.sh

# comparator thresholds at the common-mode row's extremes, vcm -+ 20 mV, 30 samples at ss_cold
.PHONY: record-cmp-cm

record-cmp-cm:
	signoff sim -j 4 --out $(BUILD)/record/cmp_cm signoff/hemcyc.toml cmp_thr --corner ss_cold --samples 30 --at vicm=0.58,0.62

# the datasheet's plots in doc/, each from one of three recorded runs; drawing needs matplotlib
# (python3 -m pip install matplotlib), which CI does not install
.PHONY: record-plots plots

PLOT_RUNS := $(BUILD)/signoff

record-plots: cosim model benches layout
	signoff sim signoff/hemcyc.toml model --corner tt
	signoff sim signoff/hemcyc.toml ota_settle --corner ss_cold
	signoff sim signoff/hemcyc.toml ota_pm --corner tt
	$(MAKE) plots

plots:
	python3 doc/plots/plot.py transfer $(PLOT_RUNS)/hemcyc.sim.model/spec/model/tt doc/transfer_dnl.png
	python3 doc/plots/plot.py spectrum $(PLOT_RUNS)/hemcyc.sim.model/spec/model/tt doc/spectrum.png
	python3 doc/plots/plot.py settling $(PLOT_RUNS)/hemcyc.sim.ota_settle/spec/ota_settle/ss_cold doc/phc_settling.png
	python3 doc/plots/plot.py loop $(PLOT_RUNS)/hemcyc.sim.ota_pm/spec/ota_pm/tt doc/loop_gain.png
