# iritia receive channel
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG ?= signoff/iritia.toml
BENCH ?= ac
CORNER ?= tt

export PYTHONPATH := $(CURDIR)/.pydeps:$(CURDIR)

.PHONY: gmid sim signoff test unit layout prbs plots crossings headroom datasheet clean

gmid:
	python3 tools/gmid.py --out build/gmid

# The core is drawn first, so its extraction follows the schematic's sizes.
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG); status=$$?; cat build/signoff/iritia/spec/table.md; exit $$status

unit:
	python3 -m pytest -q tests

# The configurations run side by side, each into its own log, which are printed
# in turn once all have ended, with the time each took; the target fails if any
# run failed. Each run takes all the cores. signoff/iritia.toml runs longest, so
# the others run at a slightly lower priority. At nice 10 a crossing run beside
# it got a tenth of a core and timed out on a slower machine; at nice 5 it gets
# about a quarter.
LONGEST := signoff/iritia.toml
test: unit layout
	@echo "open items (signoff/pending):"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); priority=5; \
	  if [ $$config = $(LONGEST) ]; then priority=0; fi; \
	  (nice -n $$priority signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; \
	python3 tools/ci_times.py $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))) || status=1; \
	exit $$status

layout:
	python3 layout/iritia_core.py build/gds/iritia_core.gds
	python3 layout/bias.py build/gds/iritia_bias.gds
	python3 layout/servo.py build/gds/iritia_servo.gds
	python3 layout/tnet.py build/gds/iritia_tnet.gds

prbs:
	python3 tools/prbs_pwl.py > benches/prbs7.inc

DRAWN := core bias servo
plots:
	python3 tools/plots.py build/signoff/iritia/spec doc/plots
	for block in $(DRAWN); do $$PYTHON_EXE layout/plot_layout.py build/gds/iritia_$$block.gds doc/plots/$${block}_layout.png || exit 1; done

# The crossing configuration's rows, one run, as doc/crossings.md.
crossings: layout
	signoff run signoff/crossings.toml; status=$$?; python3 tools/crossings_table.py signoff/crossings.toml build/signoff/crossings/spec/values.csv > doc/crossings.md; exit $$status

# Saturation margin of every current source from an operating point, on the
# schematic, at the sign-off corners and the crossings.
HEADROOM_CORNERS := tt slow fast
CROSSING_CORNERS := slow_hot fast_cold fast_hot_low fast_hot_low_rchigh slow_rclow fast_rchigh cold_rlow tt_hot \
	tt_mid_below tt_mid_above slow_mid_below slow_mid_above fast_mid_below fast_mid_above
headroom:
	mkdir -p build/headroom
	for corner in $(HEADROOM_CORNERS); do signoff sim signoff/iritia.toml headroom --schematic --corner $$corner --out build/headroom/$$corner || exit 1; done
	for corner in $(CROSSING_CORNERS); do signoff sim signoff/crossings.toml headroom --schematic --corner $$corner --out build/headroom/$$corner || exit 1; done
	python3 tools/headroom_table.py build/headroom > doc/headroom.md

# The electrical characteristics of the datasheet; RUN names the runs that made them.
RUN ?= the last runs of signoff/iritia.toml and signoff/crossings.toml
datasheet:
	python3 tools/datasheet_table.py doc/datasheet.md --run "$(RUN)" build/signoff/iritia/spec/values.csv build/signoff/crossings/spec/values.csv

clean:
	rm -rf build

include mk/model.mk mk/logic.mk
