# euclna build and checks
PYTHON ?= python3
XSCHEM_RC := xschem/xschemrc
NETLIST_DIR := build/netlist
CELLS := lna_stage1 lna_stage2 lna_outmatch
NETLISTS := $(CELLS:%=$(NETLIST_DIR)/%.spice)
CORNER ?= tt
GDS_DIR := build/gds
LAYOUT_GDS := $(GDS_DIR)/lna_stage1.gds $(GDS_DIR)/lna_stage2.gds $(GDS_DIR)/lna_core.gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/$(PDK)
KIT_FILES := $(KIT)/libs.tech/xschem/xschemrc $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc \
  $(KIT)/libs.tech/ngspice/models/cornerHBT.lib

# the modules that requirements.txt provides
MODULES := numpy, skrf, pytest, matplotlib
RESULTS_DIR := build/results

# xschem keeps state in HOME, so an empty HOME gets a folder under build/
ifeq ($(strip $(HOME)),)
export HOME := $(abspath build/home)
endif

.PHONY: all kit requirements netlists layout paths layout-png results check test signoff zopt crossings stability p1db model timestep clean

all: results

# Stop before any tool runs when PDK_ROOT does not hold the kit, because xschem then fails with a bare error code
kit:
	@test -d $(KIT) || { echo "make: the $(PDK) kit is not at $(KIT) (set PDK_ROOT to the folder that holds it)" >&2; exit 1; }
	@for file in $(KIT_FILES); do \
	  test -f $$file || { echo "make: the $(PDK) kit at $(KIT) has no $$file" >&2; exit 1; }; \
	done

requirements:
	@$(PYTHON) -c 'import $(MODULES)' 2>/dev/null || $(PYTHON) -m pip install -r requirements.txt
	@$(PYTHON) -c 'import $(MODULES)'

# Every bench at one corner, the results table and the datasheet curves in doc/. Each run's log is kept,
# because its last line says which cells ran from their schematic and the results script labels the
# figures with it.
results: paths requirements
	@mkdir -p $(RESULTS_DIR)
	for bench in sparam noise tran; do \
	  signoff sim signoff/euclna.toml $$bench --corner $(CORNER) > $(RESULTS_DIR)/$$bench.log 2>&1; status=$$?; \
	  cat $(RESULTS_DIR)/$$bench.log; test $$status -eq 0 || exit 1; \
	done
	$(PYTHON) scripts/results.py --corner $(CORNER) --logs $(RESULTS_DIR)

netlists: $(NETLISTS)

# One xschem run a cell, each with the cell as the top subcircuit
$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/*.sym $(wildcard xschem/*.sch) | kit
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(NETLIST_DIR)) $<
	@test -s $@
	@! grep -n 'IS MISSING' $@

# Both stage cells and the picture cell from the Magic script. Magic runs in a
# folder of its own with a fresh HOME, and the GDS gets the EXTBlock layer.
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/lna_core.tcl scripts/gds_extblock.py | kit
	@mkdir -p $(GDS_DIR) build/magic/home
	rm -f $(LAYOUT_GDS)
	cd build/magic && HOME=$(abspath build/magic/home) LAYOUT_OUT=$(abspath $(GDS_DIR)) \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  $(abspath layout/lna_core.tcl) < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	$(KLAYOUT_PYTHON) scripts/gds_extblock.py $(LAYOUT_GDS)

# The signed netlists: each stage cell extracted from its GDS, with the estimated inductance of its
# drawn paths inserted. They are written again on every call, because a fault's copy patches the
# layout script and the netlists must follow it.
STAGES := lna_stage1 lna_stage2

paths: kit requirements netlists layout
	for cell in $(STAGES); do signoff extract signoff/euclna.toml $$cell || exit 1; done
	$(PYTHON) scripts/path_inductance.py $(STAGES:%=build/extracted/%.spice) --paths $(GDS_DIR)/paths.txt --out build/paths

layout-png: layout
	$(KLAYOUT_PYTHON) scripts/layout_png.py $(GDS_DIR)/lna_core.gds doc/layout.png

test: requirements
	$(PYTHON) -m pytest -q tests

# Stage-1 noise parameters and fT over current density and cell count (tt, 27 C)
zopt: kit requirements
	PYTHONPATH=. $(PYTHON) scripts/zopt_sweep.py --out build/zopt

# Side benches, run by hand and recorded in doc/; each runs at most two simulations at once
crossings: paths
	$(PYTHON) scripts/crossings.py

stability: paths
	$(PYTHON) scripts/stability.py

p1db: paths
	$(PYTHON) scripts/p1db.py

model: paths
	$(PYTHON) scripts/model.py

timestep: paths
	$(PYTHON) scripts/timestep.py

CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: paths
	for configuration in $(CONFIGURATIONS); do signoff run $$configuration || exit 1; done

check: test signoff

clean:
	rm -rf build
