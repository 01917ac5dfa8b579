# Four-quadrant multiplier

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
TCLSH ?= tclsh
CONFIG := signoff/multiplier.toml

# Name every cell, because a wildcard would drop a removed cell file and leave
# the old netlist standing.
CELLS := cells/vi_convertor.spice cells/mirror.spice cells/bias.spice cells/multiplier.spice

# Name every file of the layout library for the same reason
LAYOUT_LIB := layout/lib/rules.tcl layout/lib/netlist.tcl layout/lib/cells.tcl layout/lib/rows.tcl \
	layout/lib/routes.tcl layout/lib/shields.tcl layout/lib/resistors.tcl layout/lib/rings.tcl \
	layout/lib/checks.tcl

FIT := build/fit/report.md
SIZES := build/sizing/sizes.tcl build/sizing/predictions.tcl build/sizing/report.md
NETLIST := build/cells/multiplier.spice
LAYOUT := build/layout/multiplier.gds
VIEWS := $(LAYOUT) build/layout/multiplier.mag build/layout/wells.spice

.PHONY: all fit size netlists layout lef layout-check lvs-klayout latchup wide-metal render extract wiring test unit signoff mc-full mc-groups case-probe clean

.DELETE_ON_ERROR:

LEF := build/lef/multiplier.lef

all: fit size netlists layout extract lef

# Fit devices at every corner. nproc counts OMP_NUM_THREADS as the number of
# cores, and the tests set it to 1 for ngspice, so it is left out here.
FIT_WORKERS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
fit: $(FIT)

$(FIT): spec/multiplier.tcl tool/spec.tcl tool/fit.tcl
	$(TCLSH) tool/fit.tcl spec/multiplier.tcl build/fit $(FIT_WORKERS)

# Size the cell
size: $(SIZES)

$(SIZES) &: $(FIT) spec/multiplier.tcl spec/wiring.tcl tool/spec.tcl tool/fit.tcl tool/wiring.tcl tool/size.tcl
	$(TCLSH) tool/size.tcl spec/multiplier.tcl build/fit build/sizing

# Write the cell netlists
netlists: $(NETLIST)

$(NETLIST): build/sizing/sizes.tcl spec/multiplier.tcl tool/spec.tcl tool/netlist.tcl $(CELLS)
	$(TCLSH) tool/netlist.tcl spec/multiplier.tcl build/sizing/sizes.tcl cells build/cells

layout: $(VIEWS)

# Draw the views in Magic
$(VIEWS) &: $(NETLIST) layout/multiplier.tcl $(LAYOUT_LIB) tool/spec.tcl
	mkdir -p build/layout
	cd build/layout && NETLIST=../cells/multiplier.spice magic -dnull -noconsole \
		-rcfile $(MAGICRC) ../../layout/multiplier.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -40 magic.log; exit 1; }
	for view in $(VIEWS); do test -s $$view || { echo "make: $$view is empty"; exit 1; }; done

# Run a KLayout Python script with name=value options, under PYTHON_EXE when it
# is set and under klayout -b otherwise
klayout_py = $(if $(PYTHON_EXE),$(PYTHON_EXE) $(1) $(2),klayout -b -r $(1) $(addprefix -rd ,$(2)))

# Check the guard rings, input shields and quad centroids of the drawn layout
LAYOUT_CHECK := gds=$(LAYOUT) inputs=v1,v1b,v2,v2b shield=vss well=vdd substrate=vss \
	convertors=v1:v2,v1b:v2,v1:v2b,v1b:v2b bound=0.05

layout-check: $(LAYOUT)
	$(call klayout_py,tool/layout_check.py,$(LAYOUT_CHECK))

# Match the layout with the kit's KLayout LVS deck, which reads the netlist
# writer's second form of the schematic
lvs-klayout: $(LAYOUT) $(NETLIST)
	$(TCLSH) tool/klayout_lvs.tcl $(LAYOUT) build/cells/multiplier_klayout.spice multiplier build/lvs_klayout

# Measure the latch-up rule LU.b
latchup: $(LAYOUT)
	$(call klayout_py,tool/latchup.py,gds=$(LAYOUT))

# Measure the wide-line spacing rules
wide-metal: $(LAYOUT)
	$(call klayout_py,tool/wide_metal.py,gds=$(LAYOUT))

# Draw a picture of the layout, not committed
render: $(LAYOUT)
	$(call klayout_py,layout/render.py,gds=$(LAYOUT) png=build/layout/multiplier.png)

# Write the LEF abstract from the drawn cell in Magic
lef: $(LEF)

$(LEF): $(VIEWS) layout/lef.tcl
	mkdir -p build/lef
	rm -f $(LEF)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lef.tcl < /dev/null > ../lef/magic.log 2>&1 \
		|| { tail -20 ../lef/magic.log; exit 1; }
	test -s $(LEF) || { tail -20 build/lef/magic.log; echo "make: $(LEF) is empty"; exit 1; }

extract: $(LAYOUT)
	signoff extract $(CONFIG) multiplier

# Rewrite wiring after layout changes
wiring: extract
	$(TCLSH) tool/wiring.tcl build/extracted/multiplier.spice build/sizing/sizes.tcl spec/wiring.tcl

test: unit layout-check lvs-klayout latchup wide-metal signoff

unit: $(NETLIST) $(FIT) $(SIZES)
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run $(CONFIG)

# mc-full, mc-groups and case-probe run outside CI. mc-full draws 500 offset
# samples at tt_27 and at the worst corner of a sign-off run.
MC_FROM ?= build/signoff/multiplier/spec/values.csv
mc-full: all
	mkdir -p build/mc_full
	$(TCLSH) tool/mc_full.tcl $(MC_FROM) 500 build/mc_full

# Split offset by device group
GROUP_SAMPLES ?= 200
mc-groups: $(NETLIST) $(SIZES)
	$(TCLSH) tool/mc_groups.tcl $(GROUP_SAMPLES) build/mc_groups

# Remove each case in turn
WORKERS ?= 2
case-probe:
	$(TCLSH) tests/case_probe.tcl $(WORKERS)

clean:
	rm -rf build
