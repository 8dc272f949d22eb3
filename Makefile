PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ota comparator dac bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/segnull.toml

.PHONY: all netlist sim-% channel test signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem writes the top cell's .subckt and .ends as comments; they are restored here.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o build/netlist -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	@test -s $@

sim-%: netlist
	signoff sim $(CONFIG) $* --corner tt

channel: sim-channel

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
