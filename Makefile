# Talvik channel

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
HD_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

LEAVES := talvik_bias talvik_v2i talvik_trim_dac talvik_ring talvik_buffer
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists rtl kitcells test sim budget ring signoff clean

all: netlists rtl kitcells

# XSCHEM LEAVES
# xschem can exit 1 with no netlist when several start at once, so leaves are netlisted one at a time
.NOTPARALLEL: netlists
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

# COUNTER FOR D_COSIM
rtl: build/rtl/talvik_counter.vvp build/rtl/talvik_counter_cosim.vvp

build/rtl/talvik_counter.vvp: rtl/talvik_counter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/talvik_counter_cosim.vvp: rtl/talvik_counter.sv benches/talvik_counter_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s talvik_counter_cosim -o $@ $^

# KIT CELLS LOADING THE BUFFER
kitcells: build/kit/sky130_fd_sc_hd__dfxtp_1.spice

build/kit/sky130_fd_sc_hd__dfxtp_1.spice: $(HD_SPICE)
	@mkdir -p build/kit
	awk '/^\.subckt sky130_fd_sc_hd__dfxtp_1 /{on=1} on{print} on&&/^\.ends/{exit}' $< > $@
	@test -s $@

# CHECKS
test: all
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

# The agreement row has no model yet, so signoff sim exits 1; the counts are read from the bench's log
sim: all
	-signoff sim signoff/talvik.toml channel --corner tt --out build/signoff/sim
	grep -h "^vin\|^trim" build/signoff/sim/spec/channel/tt/command.log

signoff: all
	signoff run signoff/talvik.toml

clean:
	rm -rf build

# ERROR BUDGET, schematic at typical
# signoff sim exits 1 while the nonlinearity row is missed; the budget script checks the run itself
budget: all
	-signoff sim signoff/talvik.toml tuning --corner tt --out build/signoff/budget
	$(PYTHON) -m talvik.budget build/signoff/budget/spec/tuning/tt doc/error_budget.rst

# RING ALONE, charge per cycle and tuning from a bench current, ff_hot first
ring: all
	for corner in ff_hot tt ss_cold; do \
		signoff sim signoff/talvik.toml ring --corner $$corner --out build/signoff/ring_$$corner || exit 1; \
	done
