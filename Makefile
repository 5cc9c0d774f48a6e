# Codalift: build, main job and tests.
#   make        build what the simulations use (seg_ctrl synthesised to kit cells)
#   make sim    the main job: the whole IP at typical, 100 uA
#   make test   the project's own tests, then signoff run on each configuration
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk

.PHONY: all sim test clean box layout f6
PYTHON_EXE ?= /opt/eda/bin/python3
all: build/seg_ctrl.spice build/layout/pump_core.gds

build/seg_ctrl.spice: rtl/seg_ctrl.sv scripts/build_seg_ctrl.sh scripts/seg_ctrl_spice.py
	bash scripts/build_seg_ctrl.sh

# The drawn pump core (Magic, from the kit's device generators) and its picture.
layout: build/layout/pump_core.gds
build/layout/pump_core.gds: layout/pump_core.tcl layout/lib.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pump_core.tcl

doc/plots/pump_core_layout.png: build/layout/pump_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py

clean:
	rm -rf build

PY ?= /usr/bin/python3

# The main job: the whole IP at typical, 100 uA (and the segment count at 10 uA).
sim: all
	bash scripts/run_sim.sh

# The README's test command: the project's own tests, then signoff on each configuration.
test: all
	$(PY) -m pytest -q tests
	bash scripts/signoff_all.sh

# The crossings beyond CI: each block's shortest bench at four crossings (build/box/box.md).
box: all
	bash box/run.sh

# The review's F6 sweep: regulate at 90, 100 and 110 uA at ss_cold and ff_hot (build/f6/).
f6: all
	bash scripts/f6_sweep.sh
