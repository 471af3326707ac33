# cintone build

IVERILOG   ?= iverilog
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
BUILD      ?= build
START_CODE ?= 31
START_STEP ?= 16
GUARD      ?= 2

RTL = rtl/cal_fsm.sv

# Name a build with other parameters after them, so it never
# replaces the default build that the benches load.
ifeq ($(START_CODE)_$(START_STEP)_$(GUARD),31_16_2)
OUT ?= $(BUILD)/rtl/cal_fsm.vvp
else
OUT ?= $(BUILD)/rtl/cal_fsm_$(START_CODE)_$(START_STEP)_$(GUARD).vvp
endif

.PHONY: all rtl layout plot test table calib model model-calib plots comp flow clean

all: rtl layout

# Compile the FSM for ngspice d_cosim (ivlng)
rtl: $(OUT)

$(OUT): $(RTL) Makefile
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s cal_fsm \
	    -P cal_fsm.START_CODE=$(START_CODE) -P cal_fsm.START_STEP=$(START_STEP) -P cal_fsm.GUARD=$(GUARD) \
	    -o $@ $(RTL)

# Draw the oscillator core (Python with the klayout module)
layout: $(BUILD)/layout/osc_core.gds

$(BUILD)/layout/osc_core.gds: layout/osc_core.py
	$(KLAYOUT_PY) layout/osc_core.py $@

# Picture of the core for the documents
plot: layout
	klayout -zz -r layout/plot.py

# Run the unit tests: measurement code and the FSM in Icarus
test: rtl
	python3 -m pytest -q tests

# Write the comparator netlist from its source, filling in junction areas
comp:
	python3 scripts/fill_junctions.py scripts/comp.src > spice/comp.spice

# Record OUT amplitude, harmonics and frequency against code at three corners,
# on the extracted core (about 15 minutes, the corners side by side)
table: layout
	rm -rf $(BUILD)/table
	signoff sim signoff/cintone.toml table --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(BUILD)/table
	for corner in tt ss_cold ff_hot; do \
	    cp $(BUILD)/table/spec/table/$$corner/amplitude_table.csv doc/amplitude_table_$$corner.csv || exit 1; \
	done

# Calibrate at typical on transistors and print the figures
calib: rtl
	signoff sim signoff/cintone.toml calib --corner tt

# Fit the model at typical on transistors (about 4 minutes) and keep its
# parameter file for model-calib
model: layout
	rm -rf $(BUILD)/model
	signoff sim signoff/cintone.toml model --corner tt --samples 0 -j 1 --out $(BUILD)/model
	cp $(BUILD)/model/spec/model/tt/model_params.txt doc/model_params_tt.txt

# Calibrate the model from doc/model_params_tt.txt, in seconds
model-calib:
	python3 benches/model.py --params doc/model_params_tt.txt

# Redraw the datasheet's plots from the last whole signoff run
plots:
	python3 scripts/datasheet_plots.py $(BUILD)/signoff/cintone/spec

# Take the FSM through the kit's OpenROAD flow and print its route and slack
# figures (a few minutes on one core)
flow:
	python3 benches/flow.py $(BUILD)/flow

clean:
	rm -rf $(BUILD)/rtl $(BUILD)/table $(BUILD)/layout $(BUILD)/flow $(BUILD)/model
