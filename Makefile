# euclna build and checks
PYTHON ?= python3
XSCHEM_RC := xschem/xschemrc
NETLIST_DIR := build/netlist
CELLS := lna_stage1 lna_stage2 lna_outmatch
NETLISTS := $(CELLS:%=$(NETLIST_DIR)/%.spice)
CORNER ?= tt

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# xschem keeps state in HOME, so an empty HOME gets a folder under build/
ifeq ($(strip $(HOME)),)
export HOME := $(abspath build/home)
endif

.PHONY: all netlists results check test signoff zopt clean

all: results

# Every bench at one corner, the results table and the datasheet curves in doc/
results: netlists
	for bench in sparam noise tran; do signoff sim signoff/euclna.toml $$bench --corner $(CORNER) || exit 1; done
	$(PYTHON) scripts/results.py --corner $(CORNER)

netlists: $(NETLISTS)

# One xschem run a cell, each with the cell as the top subcircuit
$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/*.sym $(wildcard xschem/*.sch)
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(NETLIST_DIR)) $<
	@test -s $@
	@! grep -n 'IS MISSING' $@

test:
	$(PYTHON) -m pytest -q tests

# Stage-1 noise parameters and fT over current density and cell count (tt, 27 C)
zopt:
	PYTHONPATH=. $(PYTHON) scripts/zopt_sweep.py --out build/zopt

CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists
	for configuration in $(CONFIGURATIONS); do signoff run $$configuration || exit 1; done

check: test signoff

clean:
	rm -rf build
