PYTHON ?= python3
CONFIG := signoff/filtemp.toml
READING_LOG := build/signoff/filtemp.sim.reading/spec/reading/tt/run.log

.PHONY: all gmid core test reading constants offset offset-n1 signoff clean nodeset startup-offset layout

all: gmid core

# gm/ID tables at -40, 27 and 125 C
gmid: build/gmid/sg13_hv_nmos.csv
build/gmid/sg13_hv_nmos.csv: filtemp/gmid.py filtemp/spice.py
	$(PYTHON) -m filtemp.gmid

# Typed-out npn array and resistor strings; fails if the committed core differs
core:
	$(PYTHON) blocks/core_array.py --per-unit 16 --out build/core/core.sp
	cmp build/core/core.sp blocks/core.sp

# Drawn core for sign-off
layout:
	$(PYTHON) layout/core.py --out build/layout/filtemp_core.gds

test:
	$(PYTHON) -m pytest -q tests

# Whole macro at typical, reading from -40 to 125 C
reading:
	signoff sim $(CONFIG) reading --corner tt
	$(PYTHON) -m filtemp.post reading --log $(READING_LOG) --table

# Datasheet constants A and B from the typical reading
constants:
	-signoff sim $(CONFIG) reading --corner tt
	$(PYTHON) -m filtemp.constants $(READING_LOG)

# Offset at N = 16 (the product) and N = 1, 30 samples at tt
offset:
	signoff sim $(CONFIG) offset --corner tt --out build/offset/n16
offset-n1:
	$(PYTHON) blocks/core_array.py --per-unit 1 --out build/n1/core.sp
	signoff sim $(CONFIG) offset --corner tt -D core=build/n1/core.sp --out build/offset/n1

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

# Operating-point hints of the macro testbenches
nodeset:
	$(PYTHON) -m filtemp.nodeset

# Start-up with an amplifier offset of either sign, schematic at tt and -40 C
startup-offset:
	$(PYTHON) -m filtemp.run benches/block/startup_offset.sp --blocks --temp -40
