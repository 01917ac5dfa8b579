# Four-quadrant multiplier

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
TCLSH ?= tclsh
CONFIG := signoff/multiplier.toml

CELLS := $(wildcard cells/*.spice)
NETLIST := build/cells/multiplier.spice
LAYOUT := build/layout/multiplier.gds

.PHONY: all netlists layout extract test unit signoff clean

all: netlists layout extract

netlists: $(NETLIST)

$(NETLIST): spec/multiplier.tcl tool/spec.tcl tool/netlist.tcl $(CELLS)
	$(TCLSH) tool/netlist.tcl spec/multiplier.tcl cells build/cells

layout: $(LAYOUT)

$(LAYOUT): $(NETLIST) layout/multiplier.tcl
	mkdir -p build/layout
	cd build/layout && NETLIST=../cells/multiplier.spice magic -dnull -noconsole \
		-rcfile $(MAGICRC) ../../layout/multiplier.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -40 magic.log; exit 1; }
	test -s $(LAYOUT)

extract: $(LAYOUT)
	signoff extract $(CONFIG) multiplier

test: unit signoff

unit: $(NETLIST)
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
