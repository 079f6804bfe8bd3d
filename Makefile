PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export PDK_ROOT PDK

SIZING := design/ccls_rx.sizing.yaml
CELLS := cap_array rx_path latch bias por comp_input ccls_rx
DRAWN := cap_array rx_path
BENCHES := balance rest hold transfer bias powerup copy lag
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

NETLISTS := $(CELLS:%=build/netlist/%.spice) $(BENCHES:%=build/netlist/%_tb.spice)
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all netlists layouts signoff test clean
.DELETE_ON_ERROR:
.SECONDARY:

all: signoff

build/sizes/xschem_sizes.tcl: $(SIZING) ortolan/sizing.py ortolan/export.py ortolan/kit.py
	$(PYTHON) -m ortolan export $(SIZING) build/sizes

build/sizes/%.devices.tcl: build/sizes/xschem_sizes.tcl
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
layouts: $(LAYOUTS)

build/layout/%/devices.done: build/sizes/%.devices.tcl layout/devices.tcl
	@rm -rf $(@D)/devices
	@mkdir -p $(@D)
	DEVICES=build/sizes/$*.devices.tcl CELL=$* OUT=$(@D)/devices \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl > $(@D)/devices.log 2>&1
	@touch $@

build/gds/%.gds: layout/%.py layout/geometry.py build/layout/%/devices.done $(SIZING)
	@mkdir -p $(@D)
	PYTHONPATH=. $(KLAYOUT_PYTHON) layout/$*.py $(SIZING) build/layout/$*/devices $@

# sign-off
signoff: $(NETLISTS) $(LAYOUTS)
	signoff run signoff/ccls_rx.toml

test: $(NETLISTS)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
