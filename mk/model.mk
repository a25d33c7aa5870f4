# Model build, PRBS15 eyes and the trim sweep

.PHONY: model prbs15 trim-sweep

MODEL_OSDI := build/model/iritia_rx.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/iritia_rx.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the model's tests load the compiled model
unit: model

prbs15: model
	python3 tools/prbs15.py

trim-sweep: model
	python3 tools/trim_sweep.py
