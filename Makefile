# flex-reach

CORNER ?= tt
CHANNEL ?= long
CONFIG := signoff/flex_reach.toml
VENV := build/venv
PLOT_VENV := build/plotvenv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup lane lane-ssc lane-acquire wake test pytest signoff channels budget model-params datasheet wireload flow layout clean

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Every row of the lane bench is judged: the target fails unless the bench's own log reads no
# error over the bits it compared and no row was missed or left unmeasured. CHANNEL names any
# trace in channels/ (channels/generate.py --name writes one), and BOOST writes its boost field.
BOOST ?=
LANE_NAME = $(CORNER)-$(CHANNEL)$(if $(BOOST),-boost$(BOOST))
LANE_LOG = build/signoff/lane-$(LANE_NAME)/spec/lane/$(CORNER)/command.log
lane: setup
	mkdir -p build
	CHANNEL=$(CHANNEL) BOOST=$(BOOST) signoff sim $(CONFIG) lane --corner $(CORNER) --out build/signoff/lane-$(LANE_NAME) \
		| tee build/lane-$(LANE_NAME).log
	grep -qx "errors = 0" $(LANE_LOG)
	grep -q "^bits_compared = [1-9]" $(LANE_LOG)
	! grep -E "^row .*(missed|not measured)" build/lane-$(LANE_NAME).log

# The spread-spectrum mode on transistors at CORNER (the sign-off run holds tt); like lane above
SSC_LOG = build/signoff/lane-ssc-$(CORNER)/spec/lane_ssc/$(CORNER)/command.log
lane-ssc: setup
	mkdir -p build
	signoff sim $(CONFIG) lane_ssc --corner $(CORNER) --out build/signoff/lane-ssc-$(CORNER) \
		| tee build/lane-ssc-$(CORNER).log
	grep -qx "errors = 0" $(SSC_LOG)
	! grep -E "^row .*(missed|not measured)" build/lane-ssc-$(CORNER).log

# doc/acquire_tt.png: a warm start 16 codes off, the code a word on transistors and on the model
lane-acquire: setup $(PLOT_VENV)/ready
	signoff sim $(CONFIG) lane_acquire --corner tt --out build/signoff/lane-acquire | tee build/lane-acquire.log
	$(PLOT_VENV)/bin/python benches/plot_acquire.py build/signoff/lane-acquire/spec/lane_acquire/tt/acquire.txt \
		doc/acquire_tt.png

# reset to lock on the model at tt, over the trace that CHANNEL names
wake: setup
	CHANNEL=$(CHANNEL) signoff sim $(CONFIG) wake --corner tt --out build/signoff/wake-$(CHANNEL)

# Reset precharge of the coupling capacitors at ss, ff and ff with slow passives, and the front end
# through calibration at ss and ff (about an hour each); figures and summary.txt in build/startup
STARTUP_SETTLE := settle-ss settle-ff settle-ff-slowrc
STARTUP_CLOCKED := clocked-ss clocked-ff
.PHONY: startup $(addprefix startup-,$(STARTUP_SETTLE) $(STARTUP_CLOCKED))
startup: setup
	mkdir -p build/startup
	$(MAKE) -j5 $(addprefix startup-,$(STARTUP_SETTLE) $(STARTUP_CLOCKED))
	python3 benches/startup.py summary build/startup $(STARTUP_SETTLE) $(STARTUP_CLOCKED)

startup-settle-ss startup-settle-ff: startup-settle-%:
	STARTUP=settle signoff sim $(CONFIG) startup --corner $* --out build/startup/settle-$*

startup-settle-ff-slowrc:
	STARTUP=settle signoff sim $(CONFIG) startup --corner ff --at rscale=1.15 --at cscale=1.15 --out build/startup/settle-ff-slowrc

$(addprefix startup-,$(STARTUP_CLOCKED)): startup-clocked-%:
	STARTUP=clocked signoff sim $(CONFIG) startup --corner $* --out build/startup/clocked-$*

# doc/bathtub_ss_long.png: bits in error against the data samplers' code offset at ss, from the
# model and from five transistor lane runs at once (about 30 minutes on five cores)
.PHONY: bathtub

$(PLOT_VENV)/ready: requirements.txt requirements-plot.txt
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt -r requirements-plot.txt
	touch $@

bathtub: setup $(PLOT_VENV)/ready
	python3 benches/bathtub.py --out build/bathtub $(BATHTUB_FLAGS)
	$(PLOT_VENV)/bin/python benches/plot_bathtub.py build/bathtub doc/bathtub_ss_long.png

# tests/cases/model_tt.params, the logic bench's model: both traces at boosts 0 and 6, tt schematic
model-params: setup
	ALL_BOOSTS=1 signoff sim $(CONFIG) parameters --corner tt --out build/signoff/model-params
	cp build/signoff/model-params/spec/parameters/tt/model.params tests/cases/model_tt.params

# doc/wireload.rst: the benches again with every wire load doubled (ONLY=ctle,retime-ff-t0 for a subset)
wireload: setup
	python3 benches/wireload.py $(if $(ONLY),--only $(ONLY))

# The logic through the stock ASAP7 flow alone (flow/flow.sh)
flow: setup
	signoff sim $(CONFIG) flow --corner tt --out build/signoff/flow

# doc/layout_logic.png from the routed logic of the last sign-off run (RUN names another run folder),
# drawn by KLayout's own Python
layout:
	$(PYTHON_EXE) flow/plot_layout.py $(RUN)/spec/flow/tt/flow/results/asap7/flex_reach/base/6_final.gds doc/layout_logic.png

pytest: setup
	python3 -m pytest -q tests

# The commit beside the run folder names the run in the datasheet.
signoff: setup
	mkdir -p build/signoff
	git describe --always --dirty=+changes > build/signoff/flex_reach.commit
	signoff run $(CONFIG)

# doc/datasheet.md from the last sign-off run (RUN names another run folder)
RUN ?= build/signoff/flex_reach
datasheet: setup
	python3 benches/datasheet.py $(RUN) doc/datasheet.md

# the tests beside the sign-off run, each printed whole when it ends
test: setup
	$(MAKE) -j2 --output-sync=target pytest signoff

budget: setup
	python3 model/budget.py

channels: setup
	python3 channels/generate.py

clean:
	rm -rf build
