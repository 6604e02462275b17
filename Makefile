# GOURI: build, simulate and sign off.
#   make cosim   the logic, built for ngspice's d_cosim (Verilator via vlnggen)
#   make sim     the whole circuit at the typical corner, printing its figures
#   make test    signoff run, whole, on each configuration in signoff/
SHELL := /bin/bash
NGSPICE ?= ngspice
VLNGGEN ?= $(shell dirname $$(command -v $(NGSPICE)))/../share/ngspice/scripts/vlnggen
RTL := rtl/gouri_logic.sv rtl/gouri_cosim.sv
COSIM := build/cosim/gouri_cosim.so

.PHONY: all cosim netlists sim test clean

all: cosim netlists

# vlnggen names its library after a .v source; with .sv sources it writes ".so",
# which is renamed here.
cosim: $(COSIM)
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && $(NGSPICE) $(VLNGGEN) $(addprefix $(CURDIR)/,rtl/gouri_cosim.sv rtl/gouri_logic.sv) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv build/cosim/.so $@

# Generated netlists, remade from their generators.
netlists: spice/gouri_core.spice benches/common/logic_io.inc
spice/gouri_core.spice: spice/gen_core.py
	python3 $<
benches/common/logic_io.inc: benches/common/gen_logic_io.py
	python3 $<

clean:
	rm -rf build

# The test command: signoff run, whole, on each configuration in signoff/.
# Each run's last line is its verdict; only SIGNOFF PASS is signed off, and
# SIGNOFF OPEN means everything that fails stands on signoff/pending.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all
	@rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c || rc=1; \
	done; exit $$rc

# The whole circuit at the typical corner, each bench once, printing its figures.
SIM_BENCHES := carries settle stability power_up offset power cells glitch ramp
sim: all
	@for b in $(SIM_BENCHES); do \
	  signoff sim signoff/gouri.toml $$b --corner tt || exit 1; \
	done
