PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

CONFIG ?= pa_aging
BUILD := build/$(CONFIG)
SIZING := config/$(CONFIG).sizing.tcl
CORE := dtmon_$(CONFIG)_core

.PHONY: all netlist layout bench-long crossings pytest signoff test clean

all: netlist layout bench-long

netlist: $(BUILD)/$(CORE).spice

$(BUILD)/$(CORE).spice: $(SIZING) cells/netlist.tcl cells/sizing.tcl cells/dtmon_quad.spice
	tclsh cells/netlist.tcl $(SIZING) $@

layout: $(BUILD)/$(CORE).gds $(BUILD)/dtmon_quad.gds

$(BUILD)/dtmon_quad.gds: layout/quad.tcl
	mkdir -p $(BUILD)
	cd $(BUILD) && QUAD_OUT=$(CURDIR)/$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/quad.tcl > quad.log 2>&1 \
	  || { tail -n 20 quad.log; exit 1; }
	test -s $@

$(BUILD)/$(CORE).gds: $(SIZING) cells/sizing.tcl cells/netlist.tcl cells/dtmon_quad.spice $(wildcard layout/*.tcl layout/*.py)
	mkdir -p $(BUILD)
	cd $(BUILD) && SIZING=$(CURDIR)/$(SIZING) OUT=$(CURDIR)/$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/tiler.tcl > magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }
	test -s $@

# long forms, nominal at every corner; their logs stay under build/signoff
bench-long: netlist layout
	signoff sim -j 2 signoff/$(CONFIG).toml dc --samples 0 -D dc_form=dc_long

# the crossings that the corner ranges allow, once outside CI
crossings: netlist layout
	signoff sim -j 2 signoff/$(CONFIG)_crossings.toml dc --samples 0

pytest: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run signoff/$(CONFIG).toml

test: pytest signoff

clean:
	rm -rf build spec
