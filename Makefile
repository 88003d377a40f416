CONFIG := signoff/filtemp.toml
READING_LOG := build/signoff/filtemp.sim.reading/spec/reading/tt/run.log

# Python environment from requirements.txt, made on first use
VENV := build/venv
PYTHON := $(VENV)/bin/python
SETUP := $(VENV)/installed
GDS := build/layout/filtemp_core.gds build/layout/filtemp_mirror.gds build/layout/filtemp_amp.gds
EXTRACTED := $(GDS:.gds=.extracted.spice)
CTRL_VVP := build/ctrl/filtemp_ctrl_cosim.vvp
CTRL_GATES := build/ctrl/filtemp_ctrl.sp
FLOW_NETLIST := build/flow/results/ihp-sg13g2/filtemp_ctrl/base/6_final.v
# What every simulation of the macro reads
SIM := $(EXTRACTED) $(CTRL_VVP) $(CTRL_GATES)

.PHONY: ctrl ctrl-test wake-toggle ramp-running envelope all gmid core test reading constants offset offset-n1 offset-corners crossings signoff clean integration offset-seeds startup-offset layout extracted rules layout-plot model agreement datasheet

all: gmid core layout extracted ctrl

$(SETUP): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# gm/ID tables at -40, 27 and 125 C
gmid: build/gmid/sg13_hv_nmos.csv
build/gmid/sg13_hv_nmos.csv: filtemp/gmid.py filtemp/spice.py $(SETUP)
	$(PYTHON) -m filtemp.gmid

# Typed-out npn array and resistor strings; fails if the committed core differs
core: $(SETUP)
	$(PYTHON) blocks/core_array.py --per-unit 16 --out build/core/core.sp
	cmp build/core/core.sp blocks/core.sp

# Drawn blocks for sign-off
layout: $(GDS)
build/layout/filtemp_core.gds: layout/core.py layout/shapes.py $(SETUP)
	$(PYTHON) layout/core.py --out $@
build/layout/filtemp_mirror.gds: layout/mirror.py layout/shapes.py $(SETUP)
	$(PYTHON) layout/mirror.py --out $@
build/layout/filtemp_amp.gds: layout/error_amp.py layout/shapes.py $(SETUP)
	$(PYTHON) layout/error_amp.py --out $@

# Simulation netlists of the drawn blocks: Magic's extraction with the schematic's device
# names, less the shorted dummies; the core's npn13G2 at selft=0
extracted: $(EXTRACTED)
build/layout/filtemp_core.extracted.spice: build/layout/filtemp_core.gds blocks/core.sp layout/extracted.py
	signoff extract signoff/filtemp_core.toml filtemp_core
	$(PYTHON) layout/extracted.py build/extracted/filtemp_core.spice --core --schematic blocks/core.sp --out $@
build/layout/filtemp_mirror.extracted.spice: build/layout/filtemp_mirror.gds blocks/ptat_mirror.sp layout/extracted.py
	signoff extract signoff/filtemp_mirror.toml filtemp_mirror
	$(PYTHON) layout/extracted.py build/extracted/filtemp_mirror.spice --schematic blocks/ptat_mirror.sp --out $@
build/layout/filtemp_amp.extracted.spice: build/layout/filtemp_amp.gds blocks/error_amp.sp layout/extracted.py
	signoff extract signoff/filtemp_amp.toml filtemp_amp
	$(PYTHON) layout/extracted.py build/extracted/filtemp_amp.spice --schematic blocks/error_amp.sp --out $@

# Ready logic: its RTL compiled for ngspice's d_cosim, the kit's OpenROAD flow, and the
# routed netlist on the kit's standard-cell SPICE
ctrl: $(CTRL_VVP) $(CTRL_GATES)
$(CTRL_VVP): rtl/filtemp_ctrl.sv
	mkdir -p build/ctrl
	iverilog -g2012 -o $@ rtl/filtemp_ctrl.sv
$(FLOW_NETLIST): rtl/filtemp_ctrl.sv flow/ctrl.sh flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl)
	flow/ctrl.sh
$(CTRL_GATES): $(FLOW_NETLIST) flow/gates_spice.py
	python3 flow/gates_spice.py

# The ready logic's testbenches on the RTL, then on the routed netlist
ctrl-test: $(FLOW_NETLIST)
	tests/ctrl/run.sh
	tests/ctrl/run.sh --gates

# The project's own latch-up tie and wide-metal space check on each drawn block
rules: $(GDS)
	for gds in $(GDS); do $(PYTHON) -m filtemp.rules $$gds --cell $$(basename $$gds .gds) || exit 1; done

# Pictures of the drawn blocks for the documents
layout-plot: $(GDS)
	for gds in $(GDS); do \
	  cell=$$(basename $$gds .gds); \
	  $(PYTHON) layout/plot.py $$gds --cell $$cell --out doc/$${cell#filtemp_}_layout.png || exit 1; \
	done

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

# Whole macro at typical, reading from -40 to 125 C
reading: $(SIM)
	signoff sim $(CONFIG) reading --corner tt
	$(PYTHON) -m filtemp.post reading --log $(READING_LOG) --table

# Datasheet constants A and B from the typical reading
constants: $(SIM)
	-signoff sim $(CONFIG) reading --corner tt
	$(PYTHON) -m filtemp.constants $(READING_LOG)

# Offset at N = 16 (the product) and N = 1, 30 samples at tt
offset: $(SIM)
	signoff sim $(CONFIG) offset --corner tt --out build/offset/n16
offset-n1: $(SETUP)
	$(PYTHON) blocks/core_array.py --per-unit 1 --out build/n1/core.sp
	signoff sim $(CONFIG) offset --corner tt --schematic -D core=build/n1/core.sp --out build/offset/n1

# The macro's configuration, then the crossed corners'
signoff: all
	signoff run $(CONFIG)
	signoff run signoff/filtemp_crossings.toml

clean:
	rm -rf build

# The macro's operating point as a top-level simulation finds it, three corners at -40, 27
# and 125 C, then from hints moved by 1 mV of either sign at 125 C
integration: $(SETUP) $(CTRL_GATES)
	$(PYTHON) -m filtemp.integration > build/integration.log; status=$$?; cat build/integration.log; exit $$status

# Start-up with an amplifier offset of either sign, tt at both temperature ends
startup-offset: $(SIM)
	signoff sim $(CONFIG) startup_offset --corner tt --out build/startup_offset

# Each block's shortest testbench at the crossings of the specification's ranges
crossings: $(SETUP)
	$(PYTHON) -m filtemp.crossings | tee build/crossings.log

# en off for 2 us while the core starts and again while it runs, every corner
wake-toggle: $(SIM)
	-signoff sim $(CONFIG) wake --corner tt,slow_cold,fast_hot --at toggle=1 --out build/wake_toggle

# Outputs' peak during 10 us and 100 us vdd ramps with the macro running, every corner
ramp-running: $(SIM)
	-signoff sim $(CONFIG) ramp --corner tt,slow_cold,fast_hot --at en_high=1 --out build/ramp_running/10us
	-signoff sim $(CONFIG) ramp --corner tt,slow_cold,fast_hot --at en_high=1 --at ramp_time=100u \
	  --out build/ramp_running/100us

# Offset at the slow and fast corners, and at 125 C with the typical and slow corners,
# 30 samples each
offset-corners: $(SIM)
	signoff sim $(CONFIG) offset --corner slow_cold --samples 30 --out build/offset/slow_cold
	signoff sim $(CONFIG) offset --corner fast_hot --samples 30 --out build/offset/fast_hot
	signoff sim $(CONFIG) offset --corner tt,slow_cold --at temp=125 --samples 30 --out build/offset/hot

# Offset on 90 samples at tt, three draws other than the sign-off's
offset-seeds: $(SIM)
	for seed in 11 12 13; do \
	  signoff sim $(CONFIG) offset --corner tt --seed $$seed --out build/offset/seed_$$seed || exit 1; \
	done

# The reading's model at typical and its 30 mismatch samples, from block runs
model: $(SIM) $(SETUP)
	signoff sim $(CONFIG) model --corner tt --out build/model

# The model against a shortened transistor reading, tt
agreement: $(SIM) $(SETUP)
	signoff sim $(CONFIG) agreement --corner tt --out build/agreement

# doc/datasheet.rst and its plots from the last whole sign-off runs (make signoff, .ci/run),
# made from commit RUN_COMMIT; the run's input files must match that commit's
RUN_COMMIT ?= HEAD
datasheet: $(SETUP) integration
	$(PYTHON) -m filtemp.datasheet --commit $(RUN_COMMIT)

# Operating envelope outside CI (doc/envelope.json), about 85 core-minutes at three
# simulations at once; PART=supply, sampling, impedance or current runs one part
PART ?= all
JOBS ?= 3
envelope: $(SIM) $(SETUP)
	$(PYTHON) -m filtemp.envelope $(PART) --jobs $(JOBS)
