PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export PDK_ROOT PDK

SIZING := design/ccls_rx.sizing.yaml
CELLS := cap_array rx_path latch bias por comp_input ccls_rx
ROWS := rx_path comp_input bias por latch
DRAWN := cap_array $(ROWS) ccls_rx
BENCHES := balance rest hold transfer bias powerup copy lag tripslew
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

NETLISTS := $(CELLS:%=build/netlist/%.spice) $(BENCHES:%=build/netlist/%_tb.spice)
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all netlists layouts tables signoff test test-tables clean
.DELETE_ON_ERROR:
.SECONDARY:

all: signoff

build/sizes/xschem_sizes.tcl: $(SIZING) ortolan/sizing.py ortolan/export.py ortolan/kit.py
	$(PYTHON) -m ortolan export $(SIZING) build/sizes

build/sizes/cap_array.devices.tcl: build/sizes/xschem_sizes.tcl
	@test -f $@

# netlists
netlists: $(NETLISTS)

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --preinit "source build/sizes/xschem_sizes.tcl"

# netlists are hierarchical, so each one follows every schematic and symbol
build/netlist/%.spice: xschem/%.sch xschem/%.sym $(SCHEMATICS) build/sizes/xschem_sizes.tcl xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

build/netlist/%_tb.spice: xschem/%_tb.sch $(SCHEMATICS) $(wildcard ortolan/*.py) build/sizes/xschem_sizes.tcl xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.end' $@ || { echo "xschem wrote no testbench into $@"; rm -f $@; exit 1; }

# layouts
layouts: $(LAYOUTS) build/pex/ccls_rx.spice

# the capacitor array takes its unit from ortolan export; every transistor cell
# lists its own devices through the row generator
build/layout/cap_array/devices.tcl: build/sizes/cap_array.devices.tcl
	@mkdir -p $(@D)
	cp $< $@

build/layout/%/devices.tcl: layout/%.py layout/rows.py $(SIZING) build/netlist/%.spice ortolan/sizing.py
	PYTHONPATH=. $(KLAYOUT_PYTHON) layout/$*.py devices $(SIZING) build/netlist/$*.spice $@

build/layout/%/devices.done: build/layout/%/devices.tcl layout/devices.tcl
	@rm -rf $(@D)/devices
	DEVICES=$< CELL=$* OUT=$(@D)/devices \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl > $(@D)/devices.log 2>&1
	@touch $@

# the top cell writes the capacitor array too, because the array's top-plate routes
# and their shield reach up to the input tracks of the cells that it places
build/gds/cap_array.gds build/gds/ccls_rx.gds &: layout/ccls_rx.py layout/cap_array.py layout/rows.py \
  layout/geometry.py build/layout/cap_array/devices.done $(SIZING) $(ROWS:%=build/gds/%.gds)
	@mkdir -p $(@D)
	PYTHONPATH=. $(KLAYOUT_PYTHON) layout/ccls_rx.py $(SIZING) build/layout/cap_array/devices build/gds

build/gds/%.gds: layout/%.py layout/rows.py layout/geometry.py build/layout/%/devices.done $(SIZING) build/netlist/%.spice
	PYTHONPATH=. $(KLAYOUT_PYTHON) layout/$*.py gds $(SIZING) build/netlist/$*.spice build/layout/$*/devices $@

# the receiver's own extraction for the benches: Magic's capacitance, and the resistor
# networks of the rails VDDH and VSSH from a second run, over which the tub's capacitance
# to the substrate is spread. Magic's extresist crashes on a top cell that Magic
# flattened, so KLayout flattens it.
build/pex/ccls_rx/flat.gds: build/gds/ccls_rx.gds layout/flat.py
	@mkdir -p $(@D)
	PYTHONPATH=. $(KLAYOUT_PYTHON) -m layout.flat $< ccls_rx $@

EXTRACT = GDS=$< CELL=ccls_rx OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl \
  > $(@:.spice=.log) 2>&1 || { tail -5 $(@:.spice=.log); exit 1; }

build/pex/ccls_rx.c.spice: build/pex/ccls_rx/flat.gds layout/extract.tcl build/netlist/ccls_rx.spice
	RESISTANCE=none $(EXTRACT)

build/pex/ccls_rx.rc.spice: build/pex/ccls_rx/flat.gds layout/extract.tcl build/netlist/ccls_rx.spice
	RESISTANCE=magic $(EXTRACT)

build/pex/ccls_rx.spice: build/pex/ccls_rx.c.spice build/pex/ccls_rx.rc.spice ortolan/parasitics.py ortolan/rails.py
	$(PYTHON) -m ortolan.parasitics build/pex/ccls_rx.c.spice $@ --resistance build/pex/ccls_rx.rc.spice

.PHONY: pex
pex: build/pex/ccls_rx.spice

# the tub of the floating domain and its rings, read back from the top cell
.PHONY: layout-rules
layout-rules: build/gds/ccls_rx.gds
	PYTHONPATH=. $(KLAYOUT_PYTHON) -m layout.tub build/gds/ccls_rx.gds --cell ccls_rx

# centroids of the interdigitated arrays, read back from the drawn layouts
MATCHED := rx_path comp_input

.PHONY: matching
matching: $(MATCHED:%=build/gds/%.gds)
	for cell in $(MATCHED); do PYTHONPATH=. $(KLAYOUT_PYTHON) -m layout.matching build/gds/$$cell.gds --cell $$cell || exit 1; done

# device tables
TABLE_LIMITS := signoff/ccls_rx.limits.toml
TABLE_FLAVOURS := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt

# the pairs are read only when tables are asked for, because the generator imports numpy
TABLE_POINTS := $(if $(filter tables build/tables/%,$(MAKECMDGOALS)),$(shell $(PYTHON) -m ortolan.tables points $(TABLE_LIMITS)))
TABLES := $(foreach flavour,$(TABLE_FLAVOURS),$(TABLE_POINTS:%=build/tables/$(flavour)/%.npz)) \
  build/tables/passives.json build/tables/mismatch.json

tables: $(TABLES)
	@test -n "$(TABLE_POINTS)" || { echo "no process and temperature read from $(TABLE_LIMITS)"; exit 1; }

# the first sizing's devices are tabulated too, for the test that predicts it
TABLE_ALSO := tests/cases/ccls_rx_466f310.sizing.yaml

# and every geometry that the search can give a searched device, so that the tables
# follow the base file and not the sizing that the search writes
BASE := design/ccls_rx.base.yaml

# the sizer builds the tables of a target's own temperatures by this rule too: it
# names them in TABLES_AT, under TABLE_DIR, the folder that it reads its tables from
TABLE_DIR := build/tables

$(TABLE_DIR)/%.npz: $(BASE) $(TABLE_ALSO) ortolan/tables.py ortolan/space.py
	$(PYTHON) -m ortolan.tables device $(BASE) $(*D) $(*F) $@ $(TABLE_ALSO:%=--also %) --space $(BASE)

.PHONY: tables-at
tables-at: $(TABLES_AT)
	@:

build/tables/passives.json: $(BASE) $(TABLE_LIMITS) ortolan/tables.py
	$(PYTHON) -m ortolan.tables passives $(BASE) $(TABLE_LIMITS) $@

build/tables/mismatch/%.json: $(BASE) $(TABLE_ALSO) ortolan/tables.py
	$(PYTHON) -m ortolan.tables mismatch $(BASE) $* $@ $(TABLE_ALSO:%=--also %)

build/tables/mismatch.json: $(TABLE_FLAVOURS:%=build/tables/mismatch/%.json) ortolan/tables.py
	$(PYTHON) -m ortolan.tables join $@ $(filter %.json,$^)

# sizing from a target: the default one into design/, the others into build/trial
TARGET := specs/ccls_rx.yaml
TRIAL_SECTIONS := $(wildcard doc/reports/second_target.md doc/reports/second_tight.md doc/reports/wide_target.md)

.PHONY: size trial second-target second-target-tight wide-target
size:
	$(MAKE) tables
	$(PYTHON) -m ortolan size $(TARGET) $(TRIAL_SECTIONS:%=--second-table %)

# a target sized into build/trial/NAME, its sizing netlisted from the schematics and run
# in the sign-off's hold and transfer benches at three of its corners; a corner that the
# limits file lacks runs beside one of its process with its own supply and temperature
TRIAL_TARGET := specs/second_200ff.yaml
TRIAL_CORNERS := tt sf_1v98_125c ss_1v60_m40c
TRIAL_REPORT := doc/reports/second_target.md
TRIAL_TITLE := Second target
TRIAL := build/trial/$(basename $(notdir $(TRIAL_TARGET)))

trial:
	$(MAKE) tables
	rm -rf $(TRIAL) && mkdir -p $(TRIAL)
	$(PYTHON) -m ortolan size $(TRIAL_TARGET) --sizing $(TRIAL)/ccls_rx.sizing.yaml --report $(TRIAL)/sizing.md \
	  --json $(TRIAL)/size.json --best $(TRIAL)/ccls_rx.sizing.yaml || test -f $(TRIAL)/ccls_rx.sizing.yaml
	mkdir -p $(TRIAL)/tree
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(TRIAL)/tree
	cp $(TRIAL)/ccls_rx.sizing.yaml $(TRIAL)/tree/design/ccls_rx.sizing.yaml
	$(MAKE) -C $(TRIAL)/tree netlists
	# a run that fails or times out leaves its printout without figures, which the
	# table reports as a corner not measured
	for corner in $(TRIAL_CORNERS); do \
	  hold=$$($(PYTHON) -m ortolan.trial at $(TRIAL_TARGET) $$corner) && \
	  transfer=$$($(PYTHON) -m ortolan.trial at $(TRIAL_TARGET) $$corner --vcc) && \
	  mkdir -p $(TRIAL)/sim/$$corner || exit 1; \
	  (cd $(TRIAL)/tree && signoff sim signoff/ccls_rx.toml hold --schematic $$hold --samples 0) > $(TRIAL)/sim/$$corner/hold.txt \
	    || echo "trial: the hold run at $$corner failed"; \
	  (cd $(TRIAL)/tree && signoff sim signoff/ccls_rx.toml transfer --schematic $$transfer --samples 0) > $(TRIAL)/sim/$$corner/transfer.txt \
	    || echo "trial: the transfer run at $$corner failed"; \
	done
	$(PYTHON) -m ortolan.trial table $(TRIAL)/size.json $(TRIAL)/sim $(TRIAL_CORNERS) --title '$(TRIAL_TITLE)' > $(TRIAL_REPORT)

second-target:
	$(MAKE) trial

# the second target at the margins of 1.3 that were the default before, which the
# search holds only with a wider compensation input stage
second-target-tight:
	$(MAKE) trial TRIAL_TARGET=tests/cases/targets/second_200ff_margin13.yaml \
	  TRIAL_REPORT=doc/reports/second_tight.md TRIAL_TITLE="Second target at margins of 1.3"

# a target whose spans end between the corners of the limits file
wide-target:
	$(MAKE) trial TRIAL_TARGET=specs/wide_150ff.yaml TRIAL_CORNERS="tt sf_1v95_100c ss_1v65_m20c" \
	  TRIAL_REPORT=doc/reports/wide_target.md TRIAL_TITLE="Wide target"

# sign-off
signoff: $(NETLISTS) $(LAYOUTS)
	signoff run signoff/ccls_rx.toml

test: $(NETLISTS)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	$(PYTHON) -m pytest -q -m "not tables"

# the tests that predict at every corner need the full device tables
test-tables: $(NETLISTS)
	$(MAKE) tables
	$(PYTHON) -m pip install --quiet -e '.[test]'
	$(PYTHON) -m pytest -q -m tables

clean:
	rm -rf build

# trip slew of one corner; another sizing builds its own netlist under build/alt
TRIPSLEW_SIZING := design/ccls_rx.sizing.yaml
TRIPSLEW_ALT := build/alt/$(patsubst %.sizing,%,$(basename $(notdir $(SIZING))))
TRIPSLEW_BUILD := $(if $(filter $(TRIPSLEW_SIZING),$(SIZING)),build,$(TRIPSLEW_ALT))

.PHONY: tripslew
tripslew: $(TRIPSLEW_BUILD)/netlist/tripslew_tb.spice
	@test -n "$(CORNER)" || { echo "make tripslew needs CORNER=<a corner of signoff/ccls_rx.limits.toml>"; exit 1; }
	$(PYTHON) -m ortolan.tripslew run $(CORNER) --netlist $< --folder $(TRIPSLEW_BUILD)/tripslew/$(CORNER)

$(TRIPSLEW_ALT)/sizes/xschem_sizes.tcl: $(SIZING) ortolan/sizing.py ortolan/export.py ortolan/kit.py
	$(PYTHON) -m ortolan export $(SIZING) $(@D)

$(TRIPSLEW_ALT)/netlist/tripslew_tb.spice: xschem/tripslew_tb.sch $(SCHEMATICS) $(wildcard ortolan/*.py) $(TRIPSLEW_ALT)/sizes/xschem_sizes.tcl xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --preinit "source $(TRIPSLEW_ALT)/sizes/xschem_sizes.tcl" --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.end' $@ || { echo "xschem wrote no testbench into $@"; rm -f $@; exit 1; }

# margin model: predicted margins at every corner, and against the benches at three
MARGIN_CORNERS := tt sf_1v98_125c ss_1v60_m40c
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: margins margins-check
margins:
	$(MAKE) tables
	$(PYTHON) -m ortolan margins $(SIZING) --faults --json build/margins/margins.json

margins-check: build/netlist/tripslew_tb.spice build/netlist/hold_tb.spice build/netlist/transfer_tb.spice
	$(MAKE) tables
	$(PYTHON) -m ortolan margins $(SIZING) --corners $(subst $(space),$(comma),$(MARGIN_CORNERS)) --faults --json build/margins/check.json
	for corner in $(MARGIN_CORNERS); do \
	  mkdir -p build/margins/sim/$$corner && \
	  signoff sim signoff/ccls_rx.toml hold --schematic --corner $$corner --samples 0 > build/margins/sim/$$corner/hold.txt && \
	  $(MAKE) tripslew CORNER=$$corner && \
	  $(PYTHON) -m ortolan.tripslew measure build/tripslew/$$corner > build/margins/sim/$$corner/tripslew.txt && \
	  signoff sim signoff/ccls_rx.toml transfer --schematic --corner $$corner > build/margins/sim/$$corner/transfer.txt || exit 1; \
	done
	$(PYTHON) -m ortolan.compare build/margins/check.json build/margins/sim $(MARGIN_CORNERS) | tee build/margins/compare.md
