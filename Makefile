# ==============================================================================
# Makefile: Codalift build, main job and tests
# ==============================================================================
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk

.PHONY: all sim test clean box box-ip layout layout-png f4 f6 model logic flow plots efficiency
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC_RC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS     := divider strongarm warmup
BLOCK_GDS  := $(BLOCKS:%=build/layout/%.gds)
all: build/seg_ctrl.spice build/layout/pump_core.gds build/pump_core_merged.spice $(BLOCK_GDS)

build/seg_ctrl.spice: rtl/seg_ctrl.sv scripts/build_seg_ctrl.sh scripts/seg_ctrl_spice.py
	bash scripts/build_seg_ctrl.sh

# Pump core and block layouts, pictures
layout: build/layout/pump_core.gds $(BLOCK_GDS)
# Magic exits 0 on a Tcl error in its script, so a missing GDS or an "Error" line fails
build/layout/pump_core.gds: layout/pump_core.tcl layout/lib.tcl
	@mkdir -p build/layout
	@rm -f $@
	@echo "magic: layout/pump_core.tcl > build/layout/magic.log"
	@if ! magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	       layout/pump_core.tcl < /dev/null > build/layout/magic.log 2>&1 \
	    || [ ! -s $@ ] || grep -q '^Error' build/layout/magic.log; then \
	  tail -n 40 build/layout/magic.log >&2; \
	  echo "magic: the layout failed (build/layout/magic.log)" >&2; \
	  rm -f $@; exit 1; \
	fi

# Drawn core's extraction, exact parallel copies merged
build/pump_core_merged.spice: build/layout/pump_core.gds ip/pump_core.spice signoff/pump_core.toml scripts/merge_parallel.py
	@signoff extract signoff/pump_core.toml pump_core --out build/pump_core_extract > build/pump_core_extract.log 2>&1 \
		|| { cat build/pump_core_extract.log >&2; exit 1; }
	@$(PY) scripts/merge_parallel.py build/extracted/pump_core.spice -o $@

# Blocks drawn by their own scripts, each in its own folder under build/layout;
# built after the pump core, whose script clears build/layout
$(BLOCK_GDS): build/layout/%.gds: layout/%.tcl layout/lib.tcl layout/strip.tcl | build/layout/pump_core.gds
	@mkdir -p build/layout
	@rm -f $@
	@echo "magic: layout/$*.tcl > build/layout/$*.log"
	@if ! magic -dnull -noconsole -rcfile $(MAGIC_RC) \
	       layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 \
	    || [ ! -s $@ ] || grep -q '^Error' build/layout/$*.log; then \
	  tail -n 40 build/layout/$*.log >&2; \
	  echo "magic: the layout failed (build/layout/$*.log)" >&2; \
	  rm -f $@; exit 1; \
	fi

doc/plots/pump_core_layout.png: build/layout/pump_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py

doc/plots/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py --gds $< --cell $* --out $@ --width 600

layout-png: $(BLOCKS:%=doc/plots/%_layout.png)

clean:
	rm -rf build

PY ?= /usr/bin/python3

# Main job
sim: all
	bash scripts/run_sim.sh

# Tests, then sign-off on each configuration
test: all
	$(PY) -m pytest -q tests
	bash scripts/signoff_all.sh

# Crossings beyond CI
box: all
	bash box/run.sh

# Whole-IP leg of the crossings: regulate at 10 and 100 uA
box-ip: all
	BOX_OUT=build/box_ip BOX_BENCHES="regulate@iload=10u regulate@iload=100u" bash box/run.sh

# F6 sweep
f6: all
	bash scripts/f6_sweep.sh

# F4's case: the 2.85 V trip 20 mV high, ff_hot, 10 uA
f4: all
	bash scripts/f4_case.sh

# Rail model against the transistors, typical corner
model: all
	signoff sim signoff/codalift.toml model --corner tt --out build/signoff/model_tt

# Segment control bench and reset test
logic:
	bash scripts/logic_bench.sh

# Segment control through the stock OpenROAD flow
flow:
	bash flow/run.sh

# Efficiency against load, typical corner
efficiency: all
	bash scripts/efficiency_sweep.sh

# Datasheet curves and threshold spread
plots: efficiency
	bash scripts/datasheet_runs.sh
	$(PY) scripts/plot_datasheet.py
	$(PY) scripts/plot_thresholds.py build/plots/thr_tt/spec/values.csv build/plots/thr_ss_cold/spec/values.csv build/plots/thr_ff_hot/spec/values.csv
