# iritia receive channel
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG ?= signoff/iritia.toml
BENCH ?= ac
CORNER ?= tt

export PYTHONPATH := $(CURDIR)/.pydeps:$(CURDIR)

.PHONY: gmid sim signoff test unit prbs plots clean

gmid:
	python3 tools/gmid.py --out build/gmid

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

unit:
	python3 -m pytest -q tests

test: unit
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

prbs:
	python3 tools/prbs_pwl.py > benches/prbs7.inc

plots:
	python3 tools/plots.py build/signoff/iritia/spec doc/plots

clean:
	rm -rf build
