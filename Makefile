# GOURI: build, simulate and sign off.
#   make cosim   the logic, built for ngspice's d_cosim (Verilator via vlnggen)
#   make sim     the whole circuit at the typical corner, printing its figures
#   make logic-tb  the logic's testbenches in Verilator and Icarus
#   make test    signoff run, whole, on each configuration in signoff/
#   make flow    the logic through the stock OpenROAD flow, printing its figures
#   make plots   the datasheet's plots in doc/, from their own runs in build/plots
SHELL := /bin/bash
NGSPICE ?= ngspice
VLNGGEN ?= $(shell dirname $$(command -v $(NGSPICE)))/../share/ngspice/scripts/vlnggen
RTL := rtl/gouri_logic.sv rtl/gouri_cosim.sv
COSIM := build/cosim/gouri_cosim.so

.PHONY: all cosim netlists sim test clean check-netlists logic-tb flow check-flow-figures

all: cosim netlists layout venv

# vlnggen names its library after a .v source; with .sv sources it writes ".so",
# which is renamed here.
# Verilator starts every signal at 0, so a reset held low from time 0 would give no
# negedge and the logic would leave reset with FAST low and the count unloaded.
# --x-initial-edge makes the first evaluation an edge. The "--" stops ngspice
# from taking Verilator's options as its own.
cosim: $(COSIM)
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && $(NGSPICE) -- $(VLNGGEN) --x-initial-edge $(addprefix $(CURDIR)/,rtl/gouri_cosim.sv rtl/gouri_logic.sv) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv build/cosim/.so $@

# Generated netlists, remade from their generators.
netlists: spice/gouri_core.spice spice/gouri_iarray.spice benches/common/logic_io.inc benches/common/seed_code.inc build/probed/gouri_core.spice
spice/gouri_core.spice: spice/gen_core.py
	python3 $<
spice/gouri_iarray.spice: spice/gen_iarray.py
	python3 $<
benches/common/logic_io.inc benches/common/seed_code.inc &: benches/common/gen_logic_io.py
	python3 $<

# stability probes live only in this bench copy of the core and the bias
build/probed/gouri_core.spice: benches/common/gen_probed.py spice/gouri_core.spice spice/gouri_bias.spice
	python3 $<

clean:
	rm -rf build

# The test command: signoff run, whole, on each configuration in signoff/.
# Each run's last line is its verdict; only SIGNOFF PASS is signed off, and
# SIGNOFF OPEN means everything that fails stands on signoff/pending.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all check-netlists check-flow-figures pytest
	@rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c || rc=1; \
	done; exit $$rc

# The model's Python (numpy, scipy, pytest, matplotlib) in its own environment under
# build/, pinned in model/requirements.txt; the command benches run on it.
VENV := build/venv
MODEL_PYTHON := $(VENV)/bin/python
.PHONY: venv pytest
venv: $(VENV)/installed
$(VENV)/installed: model/requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(MODEL_PYTHON) -m pip install -q -r $<
	touch $@

# the model's known results, the extractor and the spectrum
pytest: venv
	$(MODEL_PYTHON) -m pytest -q -p no:cacheprovider tests

# product netlists hold no ideal source; the planted case must be rejected
check-netlists:
	python3 tests/check_netlists.py
	@if python3 tests/check_netlists.py tests/cases/ideal_probe.spice >/dev/null; then \
	  echo "check_netlists passed a netlist with a probe source"; exit 1; fi

# The logic through the stock OpenROAD flow in build/flow, and a check of how its
# reports are read.
flow:
	bash flow/run.sh
check-flow-figures:
	bash tests/check_flow_figures.sh

# The whole circuit at the typical corner: every bench on one core in its own
# build/sim/BENCH, JOBS at once, longest first, then one table of their figures.
# Benches with mismatch rows take 2 samples here (the sign-off run takes each row's
# full count). It fails when a bench fails or prints nan.
JOBS ?= $(shell nproc)
SIM_BENCHES := carries ramp glitch power_up settle stability power noise offset cells
sim: all
	python3 benches/sim.py --jobs $(JOBS) --samples 2 $(SIM_BENCHES)

# The drawn current-cell array and its picture for the datasheet.
PYTHON_EXE ?= python3
.PHONY: layout layout-png
layout: build/layout/gouri_iarray.gds
build/layout/gouri_iarray.gds: layout/gouri_iarray.py spice/gen_iarray.py
	$(PYTHON_EXE) layout/gouri_iarray.py $@
layout-png: build/layout/gouri_iarray.gds
	$(PYTHON_EXE) layout/render_png.py $< doc/gouri_iarray.png

# The logic's testbenches in Verilator and Icarus, in build/logic_tb.
logic-tb:
	python3 rtl/tb/run_logic_tb.py

# The long records, outside CI: the full-code ramp at every corner, and 1000
# mismatch draws of the extracted array at ss_cold (seeds 1 to 500 and 10001 to
# 10500). Each worker is one signoff sim on one core, and its exit code is kept
# in build/records/NAME.rc for the collector. model/records.py then writes
# doc/records/ramps.md and doc/records/mc1000.md, failed runs listed.
RECORDS := benches/records.toml
RAMP_CORNERS := tt ss_cold ss_hot ff_cold
MC_CORNER := ss_cold
MC_SEEDS := 0 1
MC_SAMPLES := 500
.PHONY: ramps mc1000
ramps: all
	mkdir -p build/records
	for corner in $(RAMP_CORNERS); do \
	  out=build/records/ramp_full_$$corner; rm -f $$out.rc; \
	  { signoff sim $(RECORDS) ramp_full --corner $$corner -j 1 --out $$out > $$out.log 2>&1; echo $$? > $$out.rc; } & \
	done; wait
	python3 benches/records/collect.py ramps $(RAMP_CORNERS) 2> build/records/ramps.failed || true
	$(MODEL_PYTHON) -m model.records ramps --commit $$(git rev-parse --short HEAD) \
	  --command "make ramps" --failed "$$(tr '\n' ' ' < build/records/ramps.failed)"

mc1000: all
	mkdir -p build/records
	for seed in $(MC_SEEDS); do \
	  out=build/records/cells_draw_$$seed; rm -f $$out.rc; \
	  { signoff sim $(RECORDS) cells_draw --corner $(MC_CORNER) --samples $(MC_SAMPLES) --seed $$seed -j 1 --out $$out > $$out.log 2>&1; echo $$? > $$out.rc; } & \
	done; wait
	python3 benches/records/collect.py mc1000 --corner $(MC_CORNER) --samples $(MC_SAMPLES) $(MC_SEEDS) \
	  2> build/records/mc1000.failed || true
	$(MODEL_PYTHON) -m model.records mc1000 --corner $(MC_CORNER) --commit $$(git rev-parse --short HEAD) \
	  --command "make mc1000" --failed "$$(tr '\n' ' ' < build/records/mc1000.failed)"

# The datasheet's plots: the decks of benches/plots and one model_mc sample, each
# one signoff sim on one core in build/plots/NAME, PLOT_JOBS at once, longest first,
# then the scripts of doc/plots write doc/*.png. The DNL/INL plot reads the ramp
# record of make ramps and is left out while that record is missing.
PLOTS := build/plots
PLOT_JOBS ?= 3
PLOT_CORNERS := tt,ss_hot
RAMPS ?= build/records/ramps.csv
comma := ,
plot_runs = $(foreach corner,$(subst $(comma), ,$(PLOT_CORNERS)),$(PLOTS)/$(1)/spec/$(1)/$(corner))
.PHONY: plots plot-runs run-model_mc run-plot_step run-plot_loop run-plot_noise
plots: all
	mkdir -p $(PLOTS)
	$(MAKE) --no-print-directory -k -j $(PLOT_JOBS) plot-runs
	$(MODEL_PYTHON) doc/plots/step.py $(call plot_runs,plot_step)
	$(MODEL_PYTHON) doc/plots/loop_gain.py $(call plot_runs,plot_loop)
	$(MODEL_PYTHON) doc/plots/noise.py $(PLOTS)/plot_noise/spec/plot_noise/tt
	$(MODEL_PYTHON) doc/plots/yield_hist.py $(PLOTS)/model_mc/spec/model_mc/ss_hot_sample_1
	@if [ -f $(RAMPS) ]; then \
	  $(MODEL_PYTHON) doc/plots/dnl_inl.py $(RAMPS) $(RAMP_CORNERS); \
	else \
	  echo "doc/dnl_inl.png was not made: $(RAMPS) does not exist yet (make ramps writes it)"; \
	fi

plot-runs: run-model_mc run-plot_step run-plot_loop run-plot_noise
run-model_mc:
	$(call plot_run,signoff/gouri.toml,model_mc,--corner ss_hot --samples 2)
run-plot_step:
	$(call plot_run,$(RECORDS),plot_step,--corner $(PLOT_CORNERS))
run-plot_loop:
	$(call plot_run,$(RECORDS),plot_loop,--corner $(PLOT_CORNERS))
run-plot_noise:
	$(call plot_run,$(RECORDS),plot_noise,--corner tt)

# one signoff sim in build/plots/NAME, its log beside the folder
plot_run = signoff sim $(1) $(2) -j 1 --out $(PLOTS)/$(2) $(3) > $(PLOTS)/$(2).log 2>&1 \
	|| { echo "$(2) failed; see $(PLOTS)/$(2).log"; exit 1; }
