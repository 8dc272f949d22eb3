PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
PYTHON ?= python3
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ota comparator dac_array dac_steer bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CONFIG := signoff/segnull.toml
SAR := rtl/segnull_sar.sv

.DELETE_ON_ERROR:

.PHONY: all netlist logic layout plot sim-% channel crossings mismatch-channel test test-python test-logic lint signoff clean

all: netlist logic

# NETLISTS
# xschem writes the top cell's .subckt and .ends as comments; they are restored here.
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o build/netlist -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q "^\.subckt $* " $@ && ! grep -q "IS MISSING" $@

# LAYOUT
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/gds/dac_array.gds

build/gds/dac_array.gds: layout/dac.tcl
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac.tcl < /dev/null > build/gds/dac_array.log 2>&1 || { tail -20 build/gds/dac_array.log; exit 1; }
	@test -s $@ || { tail -20 build/gds/dac_array.log; exit 1; }

# The plot needs KLayout's Python module, so it is made by hand and committed.
plot: build/gds/dac_array.gds
	$(PYTHON_EXE) layout/plot.py build/gds/dac_array.gds doc/dac_layout.png

# SEARCH LOGIC
logic: build/sar/segnull_sar_triple.vvp

build/sar/segnull_sar_triple.vvp: $(SAR) rtl/segnull_sar_triple.sv
	@mkdir -p build/sar
	iverilog -g2012 -o $@ $^

build/sar/search_sweep.vvp: $(SAR) tests/logic/search_sweep_tb.sv
	@mkdir -p build/sar
	iverilog -g2012 -o $@ $^

lint:
	verilator --lint-only -Wall $(SAR)
	verilator --lint-only -Wall --top-module segnull_sar_triple $(SAR) rtl/segnull_sar_triple.sv
	yosys -q -p 'read_slang $(SAR); synth -top segnull_sar' > build/yosys.log

test-logic: lint build/sar/search_sweep.vvp
	vvp -n build/sar/search_sweep.vvp | tee build/sar/search_sweep.log
	@grep -q ' 0 failed$$' build/sar/search_sweep.log

# OWN MEASUREMENTS
test-python:
	$(PYTHON) -m pytest -q tests

# SIMULATION
sim-%: netlist logic layout
	signoff sim $(CONFIG) $* --corner tt

channel: sim-channel

# CROSSINGS
# Outside CI. Block benches and the channel at the crossings of the corners, and pore cases at
# the three corners, each printed to build/crossings/*.log.
CROSSINGS := fast_hot_low,slow_cold_high,typical_rc_wcs,typical_rc_bcs
PORE_CASES := $(patsubst tests/cases/%.param,%,$(wildcard tests/cases/pore_range_*.param))
CROSS := signoff sim runs/crossings.toml --samples 0 -j 8

build/crossings/%.sp: tests/cases/%.param benches/channel.sp
	@mkdir -p build/crossings
	awk -v case=$< '/^\.param (base0|cpore0|rs0|dvcm0|release|tblk)=/ { if (!done) { while ((getline line < case) > 0) print line; done = 1 } next } { print }' benches/channel.sp > $@

crossings: netlist logic layout $(PORE_CASES:%=build/crossings/%.sp)
	$(CROSS) --out build/crossings/blocks --corner $(CROSSINGS) tia ota comparator dac noise startup 2>&1 | tee build/crossings/blocks.log
	$(CROSS) --out build/crossings/channel --corner $(CROSSINGS) channel 2>&1 | tee build/crossings/channel.log
	$(CROSS) --out build/crossings/pores --corner tt,slow_cold,fast_hot $(PORE_CASES) 2>&1 | tee build/crossings/pores.log

# MISMATCH CHANNEL
# Outside CI, because CI runs every configuration under signoff/.
mismatch-channel: netlist logic layout
	signoff sim runs/mismatch_channel.toml channel --corner tt -j 8 --out build/mismatch-channel 2>&1 | tee build/mismatch-channel.log

signoff: netlist logic layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

test: netlist logic layout test-logic test-python signoff

clean:
	rm -rf build
