# flex-reach

CORNER ?= tt
CHANNEL ?= long
CONFIG := signoff/flex_reach.toml
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup lane test pytest signoff channels budget clean

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The other rows of the lane bench (the model's eye) are not measured yet, so the target judges
# the lane's own line: it fails unless the run printed errors=0 with the bits it compared.
lane: setup
	CHANNEL=$(CHANNEL) signoff sim $(CONFIG) lane --corner $(CORNER) --out build/signoff/lane-$(CORNER)-$(CHANNEL) \
		| tee build/lane-$(CORNER)-$(CHANNEL).log
	grep -q "^lane $(CORNER): .*errors=0, bits_compared=" build/lane-$(CORNER)-$(CHANNEL).log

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
