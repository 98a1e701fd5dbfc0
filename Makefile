PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FUNCTION_RUN := build/signoff/herdcm.sim.function/spec/function/tt
FUNCTION_PNG := build/function/function_tt.png
SIM_JOBS ?= 2

.PHONY: all setup function layout layout_png crossings headroom decode_bench decode_flow view_bench datasheet_plots datasheet model_records test clean

all: setup function

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: the whole circuit at tt, every test code in turn
function: layout
	signoff sim signoff/herdcm.toml function --corner tt -j $(SIM_JOBS)
	mkdir -p $(dir $(FUNCTION_PNG))
	$(PYTHON) scripts/plot_function.py $(FUNCTION_RUN)/function.txt $(FUNCTION_PNG)

# drawn blocks and the macro, built from their scripts, never committed
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LAYOUT := build/layout
CORE_SOURCES := layout/draw.tcl layout/herdcm_core.tcl layout/ota.tcl layout/cmfb_first.tcl layout/cmfb_second.tcl
MUX_SOURCES := layout/draw.tcl layout/test_mux.tcl
MACRO_SOURCES := layout/draw.tcl layout/herdcm.tcl

layout: $(LAYOUT)/herdcm_core.gds $(LAYOUT)/test_mux.gds $(LAYOUT)/herdcm.gds $(LAYOUT)/herdcm.lef

$(LAYOUT)/herdcm_core.gds: $(CORE_SOURCES)
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && $(MAGIC) ../../layout/herdcm_core.tcl < /dev/null > herdcm_core.log 2>&1 || (tail -20 herdcm_core.log; exit 1)
	test -s $@ || (tail -20 $(LAYOUT)/herdcm_core.log; exit 1)

$(LAYOUT)/test_mux.gds: $(MUX_SOURCES)
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && $(MAGIC) ../../layout/test_mux.tcl < /dev/null > test_mux.log 2>&1 || (tail -20 test_mux.log; exit 1)
	test -s $@ || (tail -20 $(LAYOUT)/test_mux.log; exit 1)

$(LAYOUT)/herdcm.gds: $(MACRO_SOURCES) $(LAYOUT)/herdcm_core.gds $(LAYOUT)/test_mux.gds
	cd $(LAYOUT) && $(MAGIC) ../../layout/herdcm.tcl < /dev/null > herdcm.log 2>&1 || (tail -20 herdcm.log; exit 1)
	test -s $@ || (tail -20 $(LAYOUT)/herdcm.log; exit 1)

$(LAYOUT)/herdcm.lef: $(LAYOUT)/herdcm.gds layout/herdcm_lef.tcl
	cd $(LAYOUT) && rm -f herdcm.lef && $(MAGIC) ../../layout/herdcm_lef.tcl < /dev/null > herdcm_lef.log 2>&1 || (tail -20 herdcm_lef.log; exit 1)
	test -s $@ || (tail -20 $(LAYOUT)/herdcm_lef.log; exit 1)

# picture of the drawn macro for the documents
layout_png: layout
	$(PYTHON) scripts/plot_layout.py $(LAYOUT)/herdcm.gds doc/layout.png

# short benches at the crossings of the specification's ranges, outside CI
crossings: layout
	$(PYTHON) scripts/crossings.py
	signoff run build/crossings/herdcm_crossings.toml

# vds - vdsat of every current source and pair, schematic, all corners and crossings, a table for each setting
headroom:
	$(PYTHON) scripts/crossings.py --out build/headroom/herdcm_headroom.toml --lock-corners --no-rows --bench headroom=benches/headroom.sp
	$(PYTHON) scripts/headroom.py build/headroom/herdcm_headroom.toml -j $(SIM_JOBS)

# test decode: icarus testbench, then the orfs flow into build/decode_flow
decode_bench:
	$(PYTHON) scripts/decode_bench.py

decode_flow:
	flow/run.sh

# the macro's verilog view in icarus
view_bench:
	$(PYTHON) scripts/view_bench.py

# datasheet plots and table from the last whole signoff runs, outside CI
RUN_VALUES := build/signoff/herdcm/spec/values.csv
CORE_VALUES := build/signoff/herdcm_core/spec/values.csv
MACRO_VALUES := build/signoff/herdcm_macro/spec/values.csv
MUX_VALUES := build/signoff/test_mux/spec/values.csv

datasheet_plots:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/herdcm/spec
	$(PYTHON) scripts/plot_datasheet.py build/signoff/herdcm/spec --wide

datasheet: datasheet_plots
	test -s $(FUNCTION_PNG) || (echo "no $(FUNCTION_PNG), run make function first"; exit 1)
	cp $(FUNCTION_PNG) doc/function_tt.png
	$(PYTHON) scripts/lef_pins.py $(LAYOUT)/herdcm.lef doc/pins.rst
	mkdir -p build/datasheet
	$(PYTHON) scripts/datasheet_table.py herdcm=$(RUN_VALUES) herdcm_core=$(CORE_VALUES) \
		herdcm_macro=$(MACRO_VALUES) test_mux=$(MUX_VALUES) \
		--limits signoff/herdcm.limits.toml --limits signoff/herdcm.toml --limits signoff/herdcm_core.limits.toml \
		--limits signoff/herdcm_macro.toml --limits signoff/test_mux.toml \
		--require model_ugf --require unity_gain_freq_wide --require decode_bench --require flow_slack --require core_pm_differential \
		--require macro_gain_error --require macro_area --require mux_bus_error \
		--date $$(date -r $(RUN_VALUES) +%F) --out doc/characteristics.rst --markdown build/datasheet/results.md

# model bench at every corner in both settings, then HD3 over amplitude and frequency and transistor spectra at tt, outside CI
MODEL_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
MODEL_RUN := build/signoff/herdcm.sim.model/spec/model

model_records: layout
	rm -rf build/model_records && mkdir -p build/model_records
	@for corner in $(MODEL_CORNERS); do \
		echo "signoff sim signoff/herdcm.toml model --corner $$corner"; \
		signoff sim signoff/herdcm.toml model --corner $$corner || exit 1; \
		cp -r $(MODEL_RUN)/$$corner build/model_records/$$corner; \
		echo "signoff sim signoff/herdcm.toml model --corner $$corner --at wide=1"; \
		signoff sim signoff/herdcm.toml model --corner $$corner --at wide=1 || exit 1; \
		cp -r $(MODEL_RUN)/$${corner}_wide_1.0 build/model_records/$${corner}_wide; \
	done
	$(PYTHON) model/records.py build/model_records

test: setup layout
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
