# iritia receive channel
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG ?= signoff/iritia.toml
BENCH ?= ac
CORNER ?= tt

export PYTHONPATH := $(CURDIR)/.pydeps:$(CURDIR)

.PHONY: gmid sim signoff test unit prbs plots crossings clean

gmid:
	python3 tools/gmid.py --out build/gmid

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG); status=$$?; cat build/signoff/iritia/spec/table.md; exit $$status

unit:
	python3 -m pytest -q tests

test: unit
	@echo "open items (signoff/pending):"; cat signoff/pending
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

prbs:
	python3 tools/prbs_pwl.py > benches/prbs7.inc

plots:
	python3 tools/plots.py build/signoff/iritia/spec/ac/tt_iamb_2e-05 build/signoff/iritia/spec/eye/tt doc/plots

# Benches at the crossings of the specification's ranges, outside the sign-off.
# One stream a bench, corners in turn, since runs of one bench share a folder.
CROSSINGS := slow_hot fast_cold fast_hot_low fast_hot_low_rchigh slow_rclow fast_rchigh cold_rlow
CROSSING_BENCHES := ac ambient loops startup eye noise
crossings:
	mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  ( for corner in $(CROSSINGS); do \
	      signoff sim crossings/iritia.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	    done ) & \
	done; wait
	python3 tools/crossings_table.py build/crossings > doc/crossings.md

clean:
	rm -rf build
