CONFIG := signoff/bobreso.toml
CORNER ?= tt

.PHONY: sim test unit signoff warp loop-map clean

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

clean:
	rm -rf build spec
