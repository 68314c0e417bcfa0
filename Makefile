# laclna build, simulation and sign-off

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := lna_cascode lna_steer lna_replica cgm_ref lmatch lmix
CORNER ?= tt
BENCHES := sp noise power startup function

BUILD := build
NETLIST_DIR := $(BUILD)/netlist
XSCHEM_HOME := $(abspath $(BUILD)/xschem_home)

# xschem exits 1 without a netlist when HOME has no .xschem folder
XSCHEM = HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(abspath xschem/xschemrc) \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlist lvs-netlist sim sim-% review review-powerdown crossings mismatch tune test signoff tests pending clean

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

# Drawn cells from the kit's generators in Magic, with EXTBlock added over rppd afterwards
DRAWN := lna_core cgm_ref lmatch
# cells with transistors, whose extraction is edited and merged; lmatch has
# none, so its extraction is signed as Magic writes it
MERGED := lna_core cgm_ref
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png
layout:
	@for cell in $(DRAWN); do \
	    rm -f $(BUILD)/gds/$$cell.gds && \
	    echo "$(MAGIC) layout/$$cell.tcl" && $(MAGIC) layout/$$cell.tcl </dev/null && \
	    python3 layout/extblock.py $(BUILD)/gds/$$cell.gds || exit 1; \
	done

# The netlists that signoff/laclna.toml simulates for the drawn cells: the
# shorted dummies' lumped junctions edited, then the parallel fingers merged
.PHONY: extracted
extracted: lvs-netlist layout
	@for cell in $(DRAWN); do \
	    echo "signoff extract signoff/$$cell.toml $$cell" && signoff extract signoff/$$cell.toml $$cell || exit 1; \
	done
	@for cell in $(MERGED); do \
	    tclsh layout/dummy_junctions.tcl $(BUILD)/extracted/$$cell.spice $(BUILD)/extracted/$${cell}_dummies.spice && \
	    tclsh layout/merge_fingers.tcl $(BUILD)/extracted/$${cell}_dummies.spice $(BUILD)/extracted/$${cell}_merged.spice || exit 1; \
	done

# The whole macro: GDS with fill, LEF and the LVS netlist in build/, then its
# merged extraction. Magic carries on after a script error, so its log and
# the GDS tell whether the script ran through.
MACRO_LVS := spice/laclna.spice spice/lna_core.spice $(NETLIST_DIR)/lvs/lna_cascode.spice \
	$(NETLIST_DIR)/lvs/lna_steer.spice $(NETLIST_DIR)/lvs/lna_replica.spice \
	$(NETLIST_DIR)/lvs/cgm_ref.spice $(NETLIST_DIR)/lvs/lmatch.spice

.PHONY: macro macro-layout macro-drc
macro-layout: lvs-netlist layout
	mkdir -p $(BUILD)/macro_work $(BUILD)/cdl $(BUILD)/lef
	rm -f $(BUILD)/gds/laclna.gds $(BUILD)/lef/laclna.lef
	-$(MAGIC) layout/laclna.tcl </dev/null >$(BUILD)/macro_work/laclna.log 2>&1
	@grep -q "^laclna: [0-9]" $(BUILD)/macro_work/laclna.log && test -f $(BUILD)/gds/laclna.gds || \
	    { grep -i error $(BUILD)/macro_work/laclna.log || tail -5 $(BUILD)/macro_work/laclna.log; exit 1; }
	python3 layout/extblock.py $(BUILD)/gds/laclna.gds
	python3 layout/macro_fill.py $(BUILD)/gds/laclna.gds $(BUILD)/macro_work/keepouts.txt
	cat $(MACRO_LVS) >$(BUILD)/cdl/laclna.cdl

# signoff extract refuses to run while the extracted key names a file that is
# not there yet, so the key comes from [vars] and is emptied here
macro: macro-layout
	signoff extract signoff/laclna_macro.toml laclna -D extracted=
	tclsh layout/dummy_junctions.tcl $(BUILD)/extracted/laclna.spice $(BUILD)/extracted/laclna_dummies.spice
	tclsh layout/merge_fingers.tcl $(BUILD)/extracted/laclna_dummies.spice $(BUILD)/extracted/laclna_merged.spice

# The kit's own runner with its density and antenna decks, one thread (doc/macro_drc.rst)
macro-drc: macro-layout
	python3 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=$(BUILD)/gds/laclna.gds \
	    --topcell=laclna --run_dir=$(BUILD)/macro_drc --mp=1 --density_thr=1 --antenna

layout-png:
	python3 layout/gds_png.py $(BUILD)/gds/lna_core.gds doc/lna_core.png
	python3 layout/gds_png.py $(BUILD)/gds/laclna.gds doc/laclna.png 900 --no-fill

# One bench at one corner, for design work
sim-%: netlist lvs-netlist layout extracted
	signoff sim signoff/laclna.toml $* --corner $(CORNER)

# The typical benches with their figures
sim: netlist lvs-netlist layout extracted
	@for bench in $(BENCHES); do signoff sim signoff/laclna.toml $$bench --corner tt || exit 1; done

# Design-review runs outside CI, summary in build/review/summary.txt
review: netlist lvs-netlist layout extracted
	tclsh review/review.tcl

# The power-down runs of make review alone, in build/review/powerdown.txt
review-powerdown: netlist lvs-netlist layout extracted
	tclsh review/powerdown.tcl

# Shortest benches at the crossings of the ranges, table in doc/crossings.rst
crossings: netlist lvs-netlist layout extracted
	tclsh review/crossings.tcl

# 300 mismatch samples at tt, slow_hot and fast_cold on the schematic and on
# the extracted core, tables of S21 and the step in doc/mismatch.rst
mismatch: netlist lvs-netlist layout extracted
	tclsh review/mismatch.tcl

# Grid of the off-core inductors and Cm, in build/review/tune_CORNER.txt
tune: netlist lvs-netlist layout extracted
	tclsh review/tune.tcl $(CORNER)

.PHONY: touchstone plots

# Touchstone files of both gain modes at tt, in build/touchstone
touchstone: netlist extracted
	tclsh review/touchstone.tcl

# Datasheet curves at three corners and the model's compression, drawn into doc/
MODEL_RUN ?= build/signoff/laclna/spec/model/tt
plots: netlist extracted
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --user matplotlib
	tclsh review/curves.tcl
	python3 doc/plots.py build/curves $(MODEL_RUN) doc
	tclsh review/wake_curve.tcl
	python3 doc/wake_plot.py build/curves doc/wake.png

tests:
	tclsh tests/run.tcl
	tclsh tests/model_test.tcl
	tclsh tests/model_bench_test.tcl
	tclsh tests/touchstone_test.tcl
	tclsh tests/twotone_test.tcl
	tclsh tests/wiring_test.tcl
	tclsh tests/merge_test.tcl
	tclsh tests/loops_test.tcl
	tclsh tests/edge_test.tcl
	tclsh tests/stats_test.tcl
	tclsh tests/mixer_test.tcl

# Wiring capacitance of each net of the extracted core
.PHONY: wiring
wiring: extracted
	tclsh layout/wiring_cap.tcl $(BUILD)/extracted/lna_core_dummies.spice -share X VDDS

# LU.b and wide-line spacing, measured by our own script beside the kit deck
.PHONY: rules rules-test
rules:
	python3 layout/check_rules.py $(BUILD)/gds/lna_core.gds

rules-test:
	python3 tests/rules_test.py

# Two-tone IIP3 of both gain modes at tt on the extracted core, in build/twotone/transistor.txt
.PHONY: twotone-transistor twotone band
twotone-transistor: netlist extracted
	tclsh review/twotone.tcl transistor

# The model bench's transistor figures of each corner, from the last sign-off run
MODEL_RUNS ?= build/signoff/laclna/spec/model

# The law's third-order term from the two-tone runs, and the model's IIP3 at three corners (doc/twotone.rst)
twotone: twotone-transistor
	tclsh review/twotone_model.tcl build/twotone/transistor.txt $(MODEL_RUNS)

# The model at the sixteen channel centres, both modes, three corners (doc/band.rst)
band:
	tclsh review/band.tcl $(MODEL_RUNS)

pending:
	@echo "signoff/pending (unmet figures and parts not built yet):"
	@cat signoff/pending

signoff: netlist lvs-netlist layout extracted macro
	signoff run signoff/lna_core.toml
	signoff run signoff/cgm_ref.toml
	signoff run signoff/lmatch.toml
	signoff run signoff/laclna.toml
	signoff run signoff/laclna_macro.toml
	signoff run signoff/laclna_mx.toml

test: netlist lvs-netlist layout extracted macro tests rules-test rules signoff pending

clean:
	rm -rf $(BUILD)
