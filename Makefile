# Four-quadrant multiplier

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
TCLSH ?= tclsh
CONFIG := signoff/multiplier.toml

# Cells that tool/netlist.tcl reads, named one by one
# A wildcard would drop a removed cell file and leave the old netlist standing.
CELLS := cells/vi_convertor.spice cells/mirror.spice cells/bias.spice cells/multiplier.spice
FIT := build/fit/report.md
SIZES := build/sizing/sizes.tcl build/sizing/predictions.tcl build/sizing/report.md
NETLIST := build/cells/multiplier.spice
LAYOUT := build/layout/multiplier.gds
VIEWS := $(LAYOUT) build/layout/multiplier.mag build/layout/wells.spice

.PHONY: all fit size netlists layout extract wiring test unit signoff mc-full mc-groups case-probe clean

# Remove a target whose recipe failed, so that the next make builds it again
.DELETE_ON_ERROR:

all: fit size netlists layout extract

# Fit both device types at every corner, one ngspice thread for each run
FIT_WORKERS ?= $(shell nproc)
fit: $(FIT)

$(FIT): spec/multiplier.tcl tool/spec.tcl tool/fit.tcl
	$(TCLSH) tool/fit.tcl spec/multiplier.tcl build/fit $(FIT_WORKERS)

# Size the cell from the specification and the fits
size: $(SIZES)

$(SIZES) &: $(FIT) spec/multiplier.tcl spec/wiring.tcl tool/spec.tcl tool/fit.tcl tool/wiring.tcl tool/size.tcl
	$(TCLSH) tool/size.tcl spec/multiplier.tcl build/fit build/sizing

netlists: $(NETLIST)

$(NETLIST): build/sizing/sizes.tcl spec/multiplier.tcl tool/spec.tcl tool/netlist.tcl $(CELLS)
	$(TCLSH) tool/netlist.tcl spec/multiplier.tcl build/sizing/sizes.tcl cells build/cells

layout: $(VIEWS)

# One Magic run writes all three views, so a missing one redraws them all
$(VIEWS) &: $(NETLIST) layout/multiplier.tcl tool/spec.tcl
	mkdir -p build/layout
	cd build/layout && NETLIST=../cells/multiplier.spice magic -dnull -noconsole \
		-rcfile $(MAGICRC) ../../layout/multiplier.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -40 magic.log; exit 1; }
	for view in $(VIEWS); do test -s $$view || { echo "make: $$view is empty"; exit 1; }; done

extract: $(LAYOUT)
	signoff extract $(CONFIG) multiplier

# Write the committed wiring table from a fresh extraction, after a layout change
wiring: extract
	$(TCLSH) tool/wiring.tcl build/extracted/multiplier.spice build/sizing/sizes.tcl spec/wiring.tcl

test: unit signoff

unit: $(NETLIST) $(FIT) $(SIZES)
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run $(CONFIG)

# Offset row with 500 samples at tt_27 and at the worst corner of a sign-off run, outside CI
MC_FROM ?= build/signoff/multiplier/spec/values.csv
mc-full: all
	mkdir -p build/mc_full
	$(TCLSH) tool/mc_full.tcl $(MC_FROM) 500 build/mc_full

# Offset row by device group on the schematic at tt_27 and ss_125, outside CI
GROUP_SAMPLES ?= 200
mc-groups: $(NETLIST) $(SIZES)
	$(TCLSH) tool/mc_groups.tcl $(GROUP_SAMPLES) build/mc_groups

# Remove each test case in turn and run the unit tests, outside CI
WORKERS ?= 2
case-probe:
	$(TCLSH) tests/case_probe.tcl $(WORKERS)

clean:
	rm -rf build
