# flex-reach

CORNER ?= tt
CHANNEL ?= long
CONFIG := signoff/flex_reach.toml
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup lane wake test pytest signoff channels budget model-params clean

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Every row of the lane bench is judged: the target fails unless the run printed errors=0 and no
# row was missed or left unmeasured.
lane: setup
	mkdir -p build
	CHANNEL=$(CHANNEL) signoff sim $(CONFIG) lane --corner $(CORNER) --out build/signoff/lane-$(CORNER)-$(CHANNEL) \
		| tee build/lane-$(CORNER)-$(CHANNEL).log
	grep -q "^lane $(CORNER): .*errors=0, bits_compared=" build/lane-$(CORNER)-$(CHANNEL).log
	! grep -E "^row .*(missed|not measured)" build/lane-$(CORNER)-$(CHANNEL).log

# reset to lock on the model at tt, over the trace that CHANNEL names
wake: setup
	CHANNEL=$(CHANNEL) signoff sim $(CONFIG) wake --corner tt --out build/signoff/wake-$(CHANNEL)

# tests/cases/model_tt.params, the logic bench's model: both traces at boosts 0 and 6, tt schematic
model-params: setup
	ALL_BOOSTS=1 signoff sim $(CONFIG) parameters --corner tt --out build/signoff/model-params
	cp build/signoff/model-params/spec/parameters/tt/model.params tests/cases/model_tt.params

pytest: setup
	python3 -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

test: pytest signoff

budget: setup
	python3 model/budget.py

channels: setup
	python3 channels/generate.py

clean:
	rm -rf build
