# laclna build, simulation and sign-off

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := lna_cascode lna_steer lna_replica cgm_ref lmatch
CORNER ?= tt
BENCHES := sp noise power startup function

BUILD := build
NETLIST_DIR := $(BUILD)/netlist
XSCHEM_HOME := $(abspath $(BUILD)/xschem_home)

# xschem exits 1 without a netlist when HOME has no .xschem folder
XSCHEM = HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(abspath xschem/xschemrc) \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlist lvs-netlist sheets sim sim-% review test signoff tests pending clean

all: netlist

netlist: $(CELLS:%=$(NETLIST_DIR)/%.spice)
lvs-netlist: $(CELLS:%=$(NETLIST_DIR)/lvs/%.spice)

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/%.sym | $(XSCHEM_HOME)/.xschem
	mkdir -p $(NETLIST_DIR)
	cd xschem && $(XSCHEM) -o $(abspath $(NETLIST_DIR)) $*.sch
	grep -q '^\.subckt $* ' $@

# Wire-load estimates carry lvs_ignore, so this netlist holds the drawn devices only
$(NETLIST_DIR)/lvs/%.spice: xschem/%.sch xschem/%.sym | $(XSCHEM_HOME)/.xschem
	mkdir -p $(NETLIST_DIR)/lvs
	cd xschem && $(XSCHEM) --tcl 'set lvs_ignore 1; set lvs_netlist 1' -o $(abspath $(NETLIST_DIR)/lvs) $*.sch
	grep -q '^\.subckt $* ' $@

# cgm_ref and lna_replica are written by a script
sheets:
	python3 xschem/gen/bias_sheets.py xschem
	python3 xschem/gen/box_symbol.py xschem

# One bench at one corner, for design work
sim-%: netlist
	signoff sim signoff/laclna.toml $* --corner $(CORNER)

# The typical benches with their figures
sim: netlist
	@for bench in $(BENCHES); do signoff sim signoff/laclna.toml $$bench --corner tt || exit 1; done

# Design-review runs outside CI, summary in build/review/summary.txt
review: netlist
	tclsh review/review.tcl

tests:
	tclsh tests/run.tcl

pending:
	@echo "signoff/pending (unmet figures and parts not built yet):"
	@cat signoff/pending

signoff: netlist
	signoff run signoff/laclna.toml

test: netlist tests signoff pending

clean:
	rm -rf $(BUILD)
