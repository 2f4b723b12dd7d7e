# lynstage build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/lynstage.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all logic test stage signoff layout layout-png clean

all: logic layout

include Makefile.logic

# stage at typical, schematic
stage: logic
	signoff sim $(CONFIG) stage --corner tt

test: logic
	$(PYTHON) -m pytest -v tests

signoff: logic
	signoff run $(CONFIG)

# MDAC core layout, device cells from Magic, placed and wired by klayout.db
layout:
	mkdir -p build/gds/devices
	$(MAGIC) layout/devices.tcl > build/gds/devices/magic.log 2>&1
	$(PYTHON_EXE) layout/mdac_core.py

layout-png: layout
	$(PYTHON_EXE) layout/render.py

clean:
	rm -rf build/logic build/gds
