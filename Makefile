# Codalift: build, main job and tests.
#   make        build what the simulations use (seg_ctrl synthesised to kit cells)
#   make sim    the main job: the whole IP at typical, 100 uA
#   make test   the project's own tests, then signoff run on each configuration
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk

.PHONY: all sim test clean box
all: build/seg_ctrl.spice

build/seg_ctrl.spice: rtl/seg_ctrl.sv scripts/build_seg_ctrl.sh scripts/seg_ctrl_spice.py
	bash scripts/build_seg_ctrl.sh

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
