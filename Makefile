PYTHON ?= python3
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all test tables window rtl gates sim check-gates layout crossings phase-sweep reset-in-run clean

all: rtl tables layout

rtl: build/rtl/rocco_seq.vvp

build/rtl/rocco_seq.vvp: rtl/rocco_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/stdcell_typ.lib: $(LIBERTY)
	mkdir -p build/rtl
	cp $< $@

build/rtl/rocco_seq_gates.v: rtl/rocco_seq.sv scripts/synth_seq.ys build/rtl/stdcell_typ.lib
	yosys -q -l build/rtl/synth.log -s scripts/synth_seq.ys

# The gate netlist is committed; this target rewrites it.
gates: build/rtl/rocco_seq_gates.v
	$(PYTHON) scripts/gates_to_spice.py $< circuits/rocco_seq_gates.spice

# Fails when the committed gate netlist is not what the RTL gives.
check-gates: build/rtl/rocco_seq_gates.v
	$(PYTHON) scripts/gates_to_spice.py $< build/rtl/rocco_seq_gates.spice
	diff -q build/rtl/rocco_seq_gates.spice circuits/rocco_seq_gates.spice

tables:
	$(PYTHON) scripts/tables.py

window: tables
	$(PYTHON) -m model.window

test: rtl check-gates
	$(PYTHON) -m pytest -q tests

# LAYOUT
# Each drawn block is a gdstk script that places kit PCells; no GDS is committed.
LAYOUT_CELLS := $(patsubst layout/%.py,%,$(filter-out layout/pcell%.py,$(wildcard layout/*.py)))

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/pcell.py layout/pcell_klayout.py
	$(PYTHON) layout/$*.py $@

# Outside CI: the shortest benches, tank and trim at the crossings of the ranges.
crossings: all layout
	scripts/crossings.sh | tee build/crossings.txt

# Outside CI: RELEASE at 8 phases of the tank, and a reset in RUN.
phase-sweep: rtl
	mkdir -p build/sweeps
	for corner in tt slow fast; do \
	  signoff sim sweeps/rocco.toml phase --corner $$corner --at offset=0,1,2,3,4,5,6,7 || exit 1; \
	done 2>&1 | tee build/sweeps/phase.txt

reset-in-run: rtl
	mkdir -p build/sweeps
	signoff sim sweeps/rocco.toml reset --corner tt,slow,fast 2>&1 | tee build/sweeps/reset.txt

sim: rtl
	signoff sim signoff/rocco.toml wake --corner tt

clean:
	rm -rf build
