CONFIG := signoff/bobreso.toml
CORNER ?= tt

.PHONY: sim test unit model signoff warp warp-push loop-map crossings review-cases datasheet clean

# MAIN JOB AT ONE CORNER
sim: layout model
	signoff sim $(CONFIG) osc --corner $(CORNER)

# TESTS AND SIGN-OFF
test: model unit signoff

unit:
	python3 -m pytest -q tests

# The drawn core's own configuration (DRC, LVS, four loop runs and the bank_contact fault) runs on
# one core beside the whole IP on all eight. It needs a few CPU-minutes, and with seven the whole
# IP would leave a core idle for the rest of its run once it is done.
signoff: layout model
	mkdir -p build
	status=0; \
	signoff run signoff/osc_core.toml -j 1 > build/osc_core.signoff.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) -j 8 || status=1; \
	wait $$core || status=1; \
	cat build/osc_core.signoff.log; \
	exit $$status

# VERILOG-A MODEL
model: build/model/bobreso_core.osdi

build/model/bobreso_core.osdi: model/bobreso_core.va
	mkdir -p build/model
	openvaf $< -o $@

# SWEEPS LONGER THAN CI
warp: layout model
	signoff sim $(CONFIG) osc --corner tt --at max_step=2.5e-12 --out build/warp_2p5
	signoff sim $(CONFIG) osc --corner tt --at max_step=5e-12 --out build/warp_5

loop-map: layout model
	signoff sim $(CONFIG) loop --corner tt,ss_cold,ss_hot,ff_cold

# STEP OF THE DIFFERENCE BENCHES
# push and tempco at tt with a maximum step of 5 and 10 ps, then their differences side by side
WARP_OUT ?= build/warp_push

warp-push: layout model
	signoff sim $(CONFIG) push --corner tt --at max_step=5e-12 --out $(WARP_OUT)/push_5
	signoff sim $(CONFIG) push --corner tt --at max_step=10e-12 --out $(WARP_OUT)/push_10
	signoff sim $(CONFIG) tempco --corner tt --at max_step=5e-12 --out $(WARP_OUT)/tempco_5
	signoff sim $(CONFIG) tempco --corner tt --at max_step=10e-12 --out $(WARP_OUT)/tempco_10
	grep -H -E "^(freq_offset_[a-z0-9_]+_ppm|pushing_full_ppm_per_v|span_[a-z]+_ppm) =" $(WARP_OUT)/*/spec/*/*/post.log

# CROSSINGS OUTSIDE CI
# The tables are written even where a run fails, so that the note shows the gap. The target still fails then.
CROSSINGS := build/crossings
CROSSING_BENCHES := block_cross_pair block_tail_mirror block_clock_buffer transformer loop headroom bias_startup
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

# REVIEW CASES OF THE BIAS, OUTSIDE CI
review-cases: layout model
	signoff sim crossings/bobreso.toml mode_switch --corner res_high_cap_low_hot --out build/review/mode_switch
	signoff sim crossings/bobreso.toml iref_open --corner slow_cold_high,fast_hot_high --out build/review/iref_open

# DATASHEET FIGURES FROM THE LAST SIGN-OFF RUN
RUN := build/signoff/bobreso
LABEL ?= the last signoff run

datasheet:
	PYTHONPATH=. python3 doc/plots.py $(RUN) doc
	python3 doc/spec_table.py $(RUN) doc/datasheet.md
	python3 doc/loop_map.py $(RUN) doc/loop_map.rst "$(LABEL)"
	python3 doc/model_table.py $(RUN) doc/model_table.rst "$(LABEL)"
	python3 doc/bench_times.py $(RUN)

clean:
	rm -rf build spec

# LAYOUT OF THE CORE
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout:
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/osc_core.tcl
	test -s build/layout/osc_core.gds -a -s build/layout/osc_core.spice
