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
DAC := dtmon_$(CONFIG)_dac
TOP := dtmon_$(CONFIG)

.PHONY: all size size-short netlist layout klayout-lvs bench-long crossings noise-pair reference-noise unit-mismatch carry-mismatch pytest signoff test clean

all: netlist layout bench-long

# the sizing tool's measurements for every configuration: the long form
# writes the reports under doc and the offset tables under config, the short
# form that CI runs compares itself with them
CONFIGS := pa_aging lna_bias
TEMPLATE := config/pa_aging.sizing.tcl
sizer = for config in $(CONFIGS); do \
	  tclsh sizer/size.tcl $(1) -jobs $(JOBS) -template $(TEMPLATE) \
	    $$(test -f config/$$config.signoff.tcl && echo -signoff config/$$config.signoff.tcl) \
	    config/$$config.tcl build/$$config/$(2) $(3) || exit 1; \
	done

size:
	$(call sizer,,sizer,doc/sizing_$$config.rst)

size-short:
	$(call sizer,-short,sizer_short,build/$$config/sizer_short/report.rst)

netlist: $(BUILD)/$(FRONT).spice $(BUILD)/$(DAC).spice $(BUILD)/$(TOP).spice

$(BUILD)/$(FRONT).spice: $(SIZING) cells/netlist.tcl cells/sizing.tcl cells/dtmon_quad.spice
	tclsh cells/netlist.tcl $(SIZING) $@

$(BUILD)/$(DAC).spice: $(SIZING) cells/dac.tcl cells/netlist.tcl cells/sizing.tcl
	tclsh cells/dac.tcl $(SIZING) $@

$(BUILD)/$(TOP).spice: $(SIZING) cells/top.tcl cells/dac.tcl cells/netlist.tcl cells/sizing.tcl cells/dtmon_quad.spice
	tclsh cells/top.tcl $(SIZING) $@

layout: $(BUILD)/$(FRONT).gds $(BUILD)/$(DAC).gds $(BUILD)/$(DAC).places $(BUILD)/dtmon_quad.gds $(BUILD)/$(TOP).gds $(BUILD)/$(TOP).places

$(BUILD)/dtmon_quad.gds: layout/quad.tcl
	mkdir -p $(BUILD)
	rm -f $@
	cd $(BUILD) && QUAD_OUT=$(CURDIR)/$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/quad.tcl > quad.log 2>&1 \
	  || { tail -n 20 quad.log; exit 1; }
	test -s $@

$(BUILD)/$(FRONT).gds: $(SIZING) cells/sizing.tcl cells/netlist.tcl cells/dtmon_quad.spice layout/tiler.tcl layout/draw.tcl layout/quad.tcl layout/extblock.py
	mkdir -p $(BUILD)
	rm -f $@
	cd $(BUILD) && SIZING=$(CURDIR)/$(SIZING) OUT=$(CURDIR)/$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/tiler.tcl > magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }
	test -s $@

# the DAC tiler writes the placement file beside the GDS
$(BUILD)/$(DAC).gds: $(SIZING) cells/sizing.tcl cells/netlist.tcl cells/dac.tcl layout/draw.tcl $(wildcard layout/dac*.tcl)
	mkdir -p $(BUILD)
	rm -f $@ $(BUILD)/$(DAC).places
	cd $(BUILD) && SIZING=$(CURDIR)/$(SIZING) OUT=$(CURDIR)/$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/dac.tcl > dac.log 2>&1 \
	  || { tail -n 20 dac.log; exit 1; }
	test -s $@
	test -s $(BUILD)/$(DAC).places

$(BUILD)/$(DAC).places: $(BUILD)/$(DAC).gds
	test -s $@

# the whole block from the two cells' GDS, which it reads as they are, and
# the placement file of all its devices beside it
$(BUILD)/$(TOP).gds: $(BUILD)/$(FRONT).gds $(BUILD)/$(DAC).gds $(SIZING) cells/sizing.tcl cells/netlist.tcl cells/dac.tcl cells/top.tcl layout/top.tcl layout/draw.tcl layout/pins.py layout/extblock.py
	mkdir -p $(BUILD)
	rm -f $@ $(BUILD)/$(TOP).places
	cd $(BUILD) && SIZING=$(CURDIR)/$(SIZING) OUT=$(CURDIR)/$@ \
	  FRONT_GDS=$(CURDIR)/$(BUILD)/$(FRONT).gds DAC_GDS=$(CURDIR)/$(BUILD)/$(DAC).gds \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/top.tcl > top.log 2>&1 \
	  || { tail -n 20 top.log; exit 1; }
	test -s $@
	test -s $(BUILD)/$(TOP).places

$(BUILD)/$(TOP).places: $(BUILD)/$(TOP).gds
	test -s $@

# the kit's KLayout LVS deck on one built cell against its generated netlist,
# flat, with the conversions of checks/klayout_lvs.py; output under build/
LVS_CELL ?= dtmon_$(CONFIG)
LVS_GDS ?= $(BUILD)/$(LVS_CELL).gds
LVS_NETLIST ?= $(BUILD)/$(LVS_CELL).spice
LVS_FLAGS ?=
klayout-lvs: netlist layout
	$(PYTHON_EXE) checks/klayout_lvs.py run $(LVS_GDS) $(LVS_NETLIST) $(LVS_CELL) $(BUILD)/klayout_lvs/$(LVS_CELL) $(LVS_FLAGS)

BENCHES := dc ac noise startup supply_step dnl dac

# long forms, nominal at every corner, JOBS runs at a time; their logs stay under build/signoff.
# signoff sim fails on any missed row, so checks/long_form.py judges each
# bench's output as signoff run would, with the pending list.
JOBS ?= $(shell nproc)
bench-long: netlist layout
	mkdir -p $(BUILD)/long
	for bench in $(BENCHES); do \
	  signoff sim -j $(JOBS) signoff/$(CONFIG).toml $$bench --samples 0 -D form=_long 2>&1 | tee $(BUILD)/long/$$bench.log; \
	  $(PYTHON) checks/long_form.py $(BUILD)/long/$$bench.log signoff/$(CONFIG).toml signoff/pending || exit 1; \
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

# the extracted DAC's carry errors over mismatch at slow_hot, where the step row binds
SAMPLES ?= 40
carry-mismatch: netlist layout
	signoff sim -j 2 signoff/$(CONFIG).toml dnl --corner slow_hot --samples $(SAMPLES)

# spread of one DAC unit's current over 200 units, three seeds, once outside CI
UNIT_W = $(shell sed -n 's/^set dac_unit_w //p' $(SIZING))
UNIT_L = $(shell sed -n 's/^set dac_unit_l //p' $(SIZING))
REFERENCE_UNITS = $(shell sed -n 's/^set dac_ref_units //p' $(SIZING))
unit-mismatch:
	for corner in tt slow_hot fast_cold; do for seed in 1 2 3; do \
	  tclsh benches/unit_mismatch.tcl $(BUILD)/unit_mismatch $(UNIT_W) $(UNIT_L) $(REFERENCE_UNITS) $$corner $$seed || exit 1; \
	done; done

# noise of the DAC's units and reference at code 1023, once outside CI
reference-noise:
	mkdir -p $(BUILD)/reference_noise
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/reference_noise/
	for corner in "mos_tt 27 3.3" "mos_ss 125 3.0" "mos_ff -40 3.6"; do \
	  set -- $$corner; mkdir -p $(BUILD)/reference_noise/$$1; \
	  cp $(BUILD)/reference_noise/.spiceinit $(BUILD)/reference_noise/$$1/; \
	  { head -n 1 benches/reference_noise.sp; \
	    echo ".lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib $$1"; \
	    echo ".temp $$2"; echo ".param vdd=$$3"; \
	    tail -n +2 benches/reference_noise.sp; } > $(BUILD)/reference_noise/$$1/deck.sp; \
	  (cd $(BUILD)/reference_noise/$$1 && ngspice -b deck.sp > deck.log 2>&1) || exit 1; \
	  echo "$$1 $$2 C: `grep '^reference_noise:' $(BUILD)/reference_noise/$$1/deck.log` `tclsh benches/reference_noise.tcl $(BUILD)/reference_noise/$$1/reference_noise.txt`" || exit 1; \
	done

pytest: netlist layout
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run signoff/$(CONFIG).toml

test: pytest klayout-lvs signoff

clean:
	rm -rf build spec
