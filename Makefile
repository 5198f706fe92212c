# flex-reach

CORNER ?= tt
CHANNEL ?= long
CONFIG := signoff/flex_reach.toml
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup lane test pytest signoff channels clean

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

lane: setup
	CHANNEL=$(CHANNEL) signoff sim $(CONFIG) lane --corner $(CORNER)

pytest: setup
	python3 -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

test: pytest signoff

channels: setup
	python3 channels/generate.py

clean:
	rm -rf build
