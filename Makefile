PYTHON ?= python3
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all test tables window range-window model-curves rtl gates sim check-gates layout crossings phase-sweep reset-in-run duty-codes datasheet datasheet-plots datasheet-tables seq-bench flow clean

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

# MODEL
# Outside CI: the phasor model at each corner on the netlists of the model
# bench, one corner at a time. window prints the amplitude window of the plan;
# model-curves writes build/model/pn_CORNER.csv and f_code_CORNER.csv.
MODEL_CORNERS := tt slow fast

window: layout
	mkdir -p build/model
	rm -f $(MODEL_CORNERS:%=build/model/window_%.md)
	for corner in $(MODEL_CORNERS); do \
	  signoff sim model/curves.toml window --corner $$corner || exit 1; \
	done
	cat $(MODEL_CORNERS:%=build/model/window_%.md)

model-curves: layout
	mkdir -p build/model
	rm -f $(MODEL_CORNERS:%=build/model/pn_%.csv) $(MODEL_CORNERS:%=build/model/f_code_%.csv)
	for corner in $(MODEL_CORNERS); do \
	  signoff sim model/curves.toml curves --corner $$corner || exit 1; \
	done 2>&1 | tee build/model/curves.txt
	ls $(MODEL_CORNERS:%=build/model/pn_%.csv) $(MODEL_CORNERS:%=build/model/f_code_%.csv)

test: rtl check-gates
	$(PYTHON) -m pytest -q tests

# LAYOUT
# Each drawn block is a gdstk script that places kit PCells; no GDS is committed.
LAYOUT_CELLS := $(patsubst layout/%.py,%,$(filter-out layout/pcell%.py,$(wildcard layout/*.py)))

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/pcell.py layout/pcell_klayout.py
	$(PYTHON) layout/$*.py $@

# Outside CI: the shortest benches, tank and trim at the crossings of the ranges,
# or with GRID=vertices the start, tank and trim benches at every vertex of the
# ranges (crossings/vertices.toml), which takes hundreds of CPU minutes.
GRID ?= crossings

crossings: all layout
	scripts/crossings.sh $(GRID) > build/$(GRID).txt; status=$$?; cat build/$(GRID).txt; exit $$status

# Outside CI: the model's window and the transistors' growth at every vertex of
# the ranges, and their table in build/range/window.md.
RANGE_JOBS ?= 4

range-window: layout
	mkdir -p build/range
	started=$$(date +%s); \
	signoff sim crossings/range.toml window growth --out build/range/map -j $(RANGE_JOBS) \
	  --corner $$(sed -n 's/^name = "\(.*\)"/\1/p' crossings/vertices.toml | paste -sd,) > build/range/map.txt 2>&1; \
	echo "range-window: signoff sim exited with $$? after $$(( $$(date +%s) - started )) s of wall time"
	$(PYTHON) -m scripts.range_window build/range/map --write build/range/window.md

# Outside CI: RELEASE at 8 phases of the tank, and a reset in RUN.
phase-sweep: rtl
	mkdir -p build/sweeps
	for corner in tt slow fast; do \
	  signoff sim sweeps/rocco.toml phase --corner $$corner --at offset=0,1,2,3,4,5,6,7 || exit 1; \
	done 2>&1 | tee build/sweeps/phase.txt

reset-in-run: rtl
	mkdir -p build/sweeps
	signoff sim sweeps/rocco.toml reset --corner tt,slow,fast 2>&1 | tee build/sweeps/reset.txt

# Outside CI: the duty bench at the two ends of the trim range, 20 mismatch
# samples at each corner. Code 15 has the least swing, code 0 the highest
# frequency; CI runs code 8 at every corner and code 15 at slow.
duty-codes: layout
	mkdir -p build/sweeps
	signoff sim sweeps/rocco.toml duty --corner tt,slow,fast --at code=0,15 --samples 20 \
	  --out build/sweeps/duty_codes > build/sweeps/duty_codes.txt 2>&1; \
	  status=$$?; cat build/sweeps/duty_codes.txt; exit $$status

# DATASHEET
# Plots and tables of doc/datasheet.md from a sign-off run folder. RUN_NAME
# names the run in the text, and the commit of the clone that holds RUN stands in without it.
RUN ?= build/signoff/rocco
PLOTS ?= trim,wake,phase_noise
RUN_NAME ?=
NAME_OPTION = $(if $(RUN_NAME),--run-name "$(RUN_NAME)")

datasheet: datasheet-plots datasheet-tables

datasheet-plots:
	$(PYTHON) -m scripts.datasheet_plots $(RUN) --model build/model --out doc --plots $(PLOTS) $(NAME_OPTION)

datasheet-tables:
	$(PYTHON) -m scripts.datasheet_tables $(RUN) --write doc/datasheet.md $(NAME_OPTION)

# SEQUENCER
# The testbench and the OpenROAD flow, as the seq and flow benches run them.
seq-bench:
	$(PYTHON) scripts/seq_bench.py

flow:
	$(PYTHON) scripts/flow_seq.py

sim: rtl
	signoff sim signoff/rocco.toml wake --corner tt

clean:
	rm -rf build
