CONFIG := signoff/bobreso.toml
CORNER ?= tt

.PHONY: sim test unit signoff warp loop-map datasheet clean

# MAIN JOB AT ONE CORNER
sim:
	signoff sim $(CONFIG) osc --corner $(CORNER)

# TESTS AND SIGN-OFF
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# SWEEPS LONGER THAN CI
warp:
	signoff sim $(CONFIG) osc --corner tt --at max_step=2.5e-12 --out build/warp_2p5
	signoff sim $(CONFIG) osc --corner tt --at max_step=5e-12 --out build/warp_5

loop-map:
	signoff sim $(CONFIG) loop --corner tt,ss_cold,ss_hot,ff_cold

# DATASHEET FIGURES FROM THE LAST SIGN-OFF RUN
RUN := build/signoff/bobreso
LABEL ?= the last signoff run

datasheet:
	PYTHONPATH=. python3 doc/plots.py $(RUN) doc
	python3 doc/loop_map.py $(RUN) doc/loop_map.rst "$(LABEL)"
	python3 doc/bench_times.py $(RUN)

clean:
	rm -rf build spec
