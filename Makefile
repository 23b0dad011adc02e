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
FRONT := dtmon_$(CONFIG)_front

.PHONY: all netlist layout bench-long crossings noise-pair pytest signoff test clean

all: netlist layout bench-long

netlist: $(BUILD)/$(FRONT).spice

$(BUILD)/$(FRONT).spice: $(SIZING) cells/netlist.tcl cells/sizing.tcl cells/dtmon_quad.spice
	tclsh cells/netlist.tcl $(SIZING) $@

layout: $(BUILD)/$(FRONT).gds $(BUILD)/dtmon_quad.gds

$(BUILD)/dtmon_quad.gds: layout/quad.tcl
	mkdir -p $(BUILD)
	rm -f $@
	cd $(BUILD) && QUAD_OUT=$(CURDIR)/$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/quad.tcl > quad.log 2>&1 \
	  || { tail -n 20 quad.log; exit 1; }
	test -s $@

$(BUILD)/$(FRONT).gds: $(SIZING) cells/sizing.tcl cells/netlist.tcl cells/dtmon_quad.spice $(wildcard layout/*.tcl layout/*.py)
	mkdir -p $(BUILD)
	rm -f $@
	cd $(BUILD) && SIZING=$(CURDIR)/$(SIZING) OUT=$(CURDIR)/$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/tiler.tcl > magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }
	test -s $@

BENCHES := dc ac noise startup supply_step

# long forms, nominal at every corner; their logs stay under build/signoff
bench-long: netlist layout
	for bench in $(BENCHES); do \
	  signoff sim -j 2 signoff/$(CONFIG).toml $$bench --samples 0 -D form=_long || exit 1; \
	done

# the crossings that the corner ranges allow, once outside CI
crossings: netlist layout
	for bench in $(BENCHES); do \
	  signoff sim -j 2 signoff/$(CONFIG)_crossings.toml $$bench --samples 0 || exit 1; \
	done

# the pair alone against the hand estimate of its noise, once outside CI
noise-pair:
	mkdir -p $(BUILD)/noise_pair
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/noise_pair/
	for corner in "mos_tt res_typ hbt_typ 27" "mos_ss res_wcs hbt_wcs 125" "mos_ff res_bcs hbt_bcs -40"; do \
	  set -- $$corner; \
	  { head -n 1 benches/noise_pair.sp; \
	    echo ".lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib $$1"; \
	    echo ".lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib $$2"; \
	    echo ".lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib $$3"; \
	    echo ".temp $$4"; echo ".include $(CURDIR)/cells/dtmon_quad.spice"; \
	    tail -n +2 benches/noise_pair.sp; } > $(BUILD)/noise_pair/$$1.sp; \
	  (cd $(BUILD)/noise_pair && ngspice -b $$1.sp > $$1.log 2>&1) || exit 1; \
	  echo "$$1 $$4 C: `grep '^pair:' $(BUILD)/noise_pair/$$1.log | tr '\n' ' '`"; \
	done

pytest: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run signoff/$(CONFIG).toml

test: pytest signoff

clean:
	rm -rf build spec
