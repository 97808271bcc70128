SHELL := /bin/bash
CONFIG := signoff/bobreso.toml
CORNER ?= tt

.PHONY: sim test unit model signoff release loop-map crossings review-cases datasheet picture wiring clean

# MAIN JOB AT ONE CORNER
sim: layout model
	signoff sim $(CONFIG) osc --corner $(CORNER)

# TESTS AND SIGN-OFF
test: model unit signoff

unit:
	python3 -m pytest -q tests

# The whole IP runs on all eight cores, and every other configuration (the drawn blocks and the
# macro) on one core each beside it. Each of those needs a few CPU-minutes, and with fewer cores
# the whole IP would leave some idle for the rest of its run once they are done.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

define run_configurations
	mkdir -p $(2)
	set -o pipefail; status=0; pids=""; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
		signoff run $$config $(1) -j 1 > $(2)/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) $(1) -j 8 2>&1 | tee $(2)/$(basename $(notdir $(CONFIG))).log || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do cat $(2)/$$(basename $$config .toml).log; done; \
	echo "Verdicts:"; \
	for config in $(CONFIGS); do \
		echo "$$config: $$(tail -n 1 $(2)/$$(basename $$config .toml).log)"; \
	done; \
	exit $$status
endef

signoff: layout model
	$(call run_configurations,,build/signoff_logs)

# RELEASE
# The release bars of every configuration, where only an out-of-reach row may stand open
release: layout model
	$(call run_configurations,--release,build/release)

# VERILOG-A MODEL
model: build/model/bobreso_core.osdi

build/model/bobreso_core.osdi: model/bobreso_core.va
	mkdir -p build/model
	openvaf $< -o $@

# SWEEPS LONGER THAN CI
loop-map: layout model
	signoff sim $(CONFIG) loop --corner tt,ss_cold,ss_hot,ff_cold

# STEP AGAINST EACH ROW'S MARGIN
# make warp-BENCH runs the bench at its own maximum step and at a finer one, at CORNER, and prints
# each row of every run, row by row. The step is kept where it moves no row by a tenth of its margin.
WARP_STEPS_osc := 2.5e-12,7e-12
WARP_STEPS_push := 5e-12,20e-12
WARP_STEPS_tempco := 5e-12,20e-12
WARP_STEPS_duty := 5e-12,20e-12
WARP_STEPS_model := 5e-12,20e-12
WARP_STEPS_headroom := 5e-12,20e-12
WARP_STEPS_startup := 5e-12,20e-12
WARP_STEPS_model_startup := 10e-12,20e-12
WARP_STEPS_model_growth := 10e-12,20e-12
# the lean duty deck of the clock buffer's own configuration
WARP_STEPS_block_clock_buffer := 5e-12,20e-12
WARP_CONFIG_block_clock_buffer := signoff/clock_buffer.toml
# the model's start-up at C_L codes 0 and 7 in the crossings configuration (CORNER=fast_hot_low)
WARP_STEPS_model_startup_codes := 10e-12,20e-12
WARP_CONFIG_model_startup_codes := crossings/bobreso.toml

warp-%: layout model
	$(if $(WARP_STEPS_$*),,$(error no steps are listed for the bench $*))
	signoff sim $(or $(WARP_CONFIG_$*),$(CONFIG)) $* --corner $(CORNER) --samples 0 --at max_step=$(WARP_STEPS_$*) --out build/warp/$*_$(CORNER)
	sort -s -t, -k1,1 build/warp/$*_$(CORNER)/spec/values.csv

# CROSSINGS OUTSIDE CI
# The tables are written even where a run fails, so that the note shows the gap. The target still fails then.
CROSSINGS := build/crossings
CROSSING_BENCHES := block_cross_pair block_tail_mirror block_clock_buffer transformer loop headroom bias_startup model_startup_codes
JOBS ?= 3

crossings:
	mkdir -p $(CROSSINGS)
	status=0; \
	run="make crossings (signoff sim crossings/bobreso.toml $(CROSSING_BENCHES) -j $(JOBS)) on commit $$(git rev-parse --short HEAD)"; \
	changed=$$(git status --porcelain -- cells benches bobreso crossings | cut -c4- | paste -sd ' ' -); \
	if [ -n "$$changed" ]; then run="$$run, with uncommitted changes in $$changed"; fi; \
	run="$$run, started $$(date -u '+%Y-%m-%d %H:%M') UTC"; \
	signoff sim crossings/bobreso.toml $(CROSSING_BENCHES) -j $(JOBS) --out $(CROSSINGS)/runs \
		> $(CROSSINGS)/sim.log 2>&1 || status=$$?; \
	cat $(CROSSINGS)/sim.log; \
	python3 -m crossings.tables $(CROSSINGS)/runs $(CROSSINGS)/sim.log doc/crossings_tables.rst \
		--label "$$run" || status=1; \
	exit $$status

# REVIEW CASES, OUTSIDE CI
review-cases: layout model
	signoff sim crossings/review.toml mode_switch --corner tt,ss_cold,ss_hot,ff_cold -j $(JOBS) --out build/review/mode_switch_locked
	signoff sim crossings/bobreso.toml mode_switch --corner res_high_cap_low_hot --out build/review/mode_switch
	signoff sim crossings/bobreso.toml iref_open --corner slow_cold_high,fast_hot_high --out build/review/iref_open

# DATASHEET FIGURES FROM THE LAST SIGN-OFF RUN
RUN := build/signoff/bobreso
LABEL ?= the last signoff run

datasheet:
	PYTHONPATH=. python3 doc/plots.py $(RUN) doc
	python3 doc/spec_table.py $(RUN) doc/datasheet.md
	python3 doc/modes_table.py $(RUN) doc/datasheet.md "$(LABEL)"
	python3 doc/loop_map.py $(RUN) doc/loop_map.rst "$(LABEL)"
	python3 doc/model_table.py $(RUN) doc/model_table.rst "$(LABEL)"
	python3 doc/bench_times.py $(RUN)

# PICTURE OF THE MACRO, with the klayout module of $PYTHON_EXE
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/bobreso.gds doc/bobreso_layout.png

# TOP-LEVEL WIRING AGAINST ITS ESTIMATE
# The buffer is extracted alone as the core and the macro are, so that the three netlists compare.
wiring: layout
	CELL=clock_buffer magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/netlist.tcl
	test -s build/wiring/clock_buffer.spice
	python3 doc/wiring.py build/layout/bobreso.spice build/layout/osc_core.spice build/wiring/clock_buffer.spice \
		cells/wire_loads.spice doc/wiring_table.rst "make wiring on commit $$(git rev-parse --short HEAD)"

clean:
	rm -rf build spec

# LAYOUT OF THE CORE, THE CLOCK BUFFER AND THE MACRO
# The buffer has few fingers, so signoff extracts it itself and only its GDS is written here.
# The macro places both GDS and wires them at the pins that their labels mark.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout:
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/osc_core.tcl
	test -s build/layout/osc_core.gds -a -s build/layout/osc_core.spice
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/clock_buffer.tcl
	test -s build/layout/clock_buffer.gds
	python3 layout/labels.py build/layout/osc_core.gds > build/layout/osc_core.labels.tcl
	python3 layout/labels.py build/layout/clock_buffer.gds > build/layout/clock_buffer.labels.tcl
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/bobreso.tcl
	test -s build/layout/bobreso.gds -a -s build/layout/bobreso.lef -a -s build/layout/bobreso.spice
