PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
PYTHON ?= python3
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ota comparator dac_array dac_steer bias tia_passives vcmf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CONFIG := signoff/segnull.toml
SAR := rtl/segnull_sar.sv

.DELETE_ON_ERROR:

comma := ,
space := $(subst ,, )

.PHONY: all netlist logic layout sim-% channel crossings mismatch-channel sweep model-cases model model-params \
	logic-bench reset-test flow plots test test-python test-logic lint signoff clean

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

DRAWN := dac_array ota comparator dac_steer tia_passives vcmf
RHIGH_CELLS := comparator tia_passives vcmf
SCRIPTED := $(filter-out dac_array,$(DRAWN))

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/dac_array.gds: layout/dac.tcl
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac.tcl < /dev/null > build/gds/dac_array.log 2>&1 || { tail -20 build/gds/dac_array.log; exit 1; }
	@test -s $@ || { tail -20 build/gds/dac_array.log; exit 1; }

# Magic writes no EXTBlock or nSD over rhigh, so layout/rhigh_layers.py adds them to the GDS of
# the cells that hold rhigh.
$(SCRIPTED:%=build/gds/%.gds): build/gds/%.gds: layout/%.tcl layout/rhigh_layers.py
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/gds/$*.log; exit 1; }
	$(if $(filter $*,$(RHIGH_CELLS)),$(PYTHON_EXE) layout/rhigh_layers.py $@)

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

# CHANNEL MODEL
MODEL_WORK := build/model
LANE_TT_LOG ?= tests/cases/lane_tt.log

model: $(MODEL_WORK)/channel_run.vvp

$(MODEL_WORK)/channel_run.vvp: $(SAR) model/segnull_channel.sv model/channel_run_tb.sv
	@mkdir -p $(MODEL_WORK)
	iverilog -g2012 -o $@ $^

# The typical parameter file is committed, because the logic testbench reads it.
model-params: tests/cases/model_tt.params

tests/cases/model_tt.params: $(LANE_TT_LOG) model/params.py
	$(PYTHON) model/params.py $< $@

logic-bench: tests/cases/model_tt.params
	model/logic_bench.sh

build/logic/reset_tb.vvp: $(SAR) tests/logic/reset_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

reset-test: build/logic/reset_tb.vvp
	vvp -n $< > build/logic/reset_tb.log
	@cat build/logic/reset_tb.log
	@grep -q '^unknowns = 0$$' build/logic/reset_tb.log

# FINE SWEEP
# Outside CI. Each corner's lane and comparator testbenches give the model its parameters, and
# the model runs every 0.25 nA from 0 to 60 nA. doc/model_sweep.csv names the command and commit.
# The CSV is written even when a case fails, and make then stops with signoff's status.
SWEEP_CORNERS := tt slow_cold fast_hot

sweep: netlist logic layout
	rm -rf build/sweep
	signoff sim runs/sweep.toml sweep --corner $(subst $(space),$(comma),$(SWEEP_CORNERS)) --samples 0 -j 3 \
		--out build/sweep > build/sweep.log 2>&1; status=$$?; cat build/sweep.log; \
	$(PYTHON) model/sweep.py collect doc/model_sweep.csv $(SWEEP_CORNERS:%=build/sweep/spec/sweep/%/sweep.csv) \
		--command "make sweep" && exit $$status

# MODEL CASES
# Outside CI. The model testbench's two near-threshold baselines and its clipped reset, model
# against transistors at the three corners, which CI runs at tt only. The decision traces are
# printed from each corner's command log once all have ended.
MODEL_CASE_CORNERS := tt slow_cold fast_hot
MODEL_CASES_JOBS ?= 3

model-cases: netlist logic layout
	rm -rf build/model-cases
	signoff sim runs/model_cases.toml model_cases --corner $(subst $(space),$(comma),$(MODEL_CASE_CORNERS)) \
		--samples 0 -j $(MODEL_CASES_JOBS) --out build/model-cases > build/model-cases.log 2>&1; status=$$?; \
	for corner in $(MODEL_CASE_CORNERS); do \
	  echo "$$corner:"; cat build/model-cases/spec/model_cases/$$corner/command.log; \
	done >> build/model-cases.log; cat build/model-cases.log; exit $$status

# LOGIC FLOW
# The flow testbench runs flow/run.sh in its own folder. make flow runs it in build/flow.
FLOW_GDS := build/flow/results/ihp-sg13g2/segnull_sar/base/6_final.gds

flow:
	flow/run.sh

# DATASHEET PLOTS
# doc/plots.py runs under KLayout's Python, with matplotlib installed for it. CI draws them from
# its own run into build/plots. The committed ones in doc/ come from the run that the datasheet
# names, with PLOT_RUN set to that run's spec folder and PLOT_OUT=doc.
PLOT_RUN ?= build/signoff/segnull/spec
PLOT_OUT ?= build/plots
PLOT_SWEEP ?= doc/model_sweep.csv
PLOT_LOGIC_GDS ?= $(firstword $(wildcard $(PLOT_RUN)/flow/*/results/ihp-sg13g2/segnull_sar/base/6_final.gds) $(FLOW_GDS))

plots: $(DRAWN:%=build/gds/%.gds)
	$(PYTHON_EXE) doc/plots.py $(PLOT_RUN) $(PLOT_OUT) --sweep $(PLOT_SWEEP) \
		$(foreach cell,$(DRAWN),--gds $(cell)=build/gds/$(cell).gds) --gds segnull_sar=$(PLOT_LOGIC_GDS)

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
	awk -v case=$< '/^\.param (base0|cpore0|rs0|dvcm0|release|evtna|tblk)=/ { if (!done) { while ((getline line < case) > 0) print line; done = 1 } next } { print }' benches/channel.sp > $@

crossings: netlist logic layout $(PORE_CASES:%=build/crossings/%.sp)
	$(CROSS) --out build/crossings/blocks --corner $(CROSSINGS) tia ota comparator comparator_reads dac dac_ref noise startup 2>&1 | tee build/crossings/blocks.log
	$(CROSS) --out build/crossings/channel --corner $(CROSSINGS) channel 2>&1 | tee build/crossings/channel.log
	$(CROSS) --out build/crossings/pores --corner tt,slow_cold,fast_hot $(PORE_CASES) 2>&1 | tee build/crossings/pores.log

# MISMATCH CHANNEL
# Outside CI, because CI runs every configuration under signoff/.
mismatch-channel: netlist logic layout
	signoff sim runs/mismatch_channel.toml channel --corner tt -j 8 --out build/mismatch-channel 2>&1 | tee build/mismatch-channel.log

# The configurations run side by side, each into its own log, and the logs are printed whole
# when all have ended. When one does not pass, the lines of what failed are printed once more at
# the end, where a CI log that keeps only its tail still has them.
signoff: netlist logic layout
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  echo "signoff run $$config, into $$log"; \
	  { signoff run $$config > $$log 2>&1; echo $$? > $$log.status; } & \
	done; wait
	@failed=0; \
	for config in $(CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  cat $$log; \
	  [ "$$(cat $$log.status)" = 0 ] || failed=1; \
	done; \
	for config in $(CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  if [ "$$(cat $$log.status)" != 0 ]; then \
	    echo "what did not pass in $$config (all of it is in $$log):"; \
	    grep -E '^(FAIL|ERROR|SIGNOFF)|^ +[a-z]+ ' $$log | grep -v -E '^ +(note:|pass )' | cut -c1-400; \
	  fi; \
	done; \
	[ $$failed = 0 ]
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

test: netlist logic layout test-logic test-python signoff plots

clean:
	rm -rf build
