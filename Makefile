VENV := build/venv
PYTHON := $(VENV)/bin/python3
COSIM_DIR := build/cosim
CORNER ?= tt_25C_1v80
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup cosim netlists stimulus column-schematic layout macro offset hold bench half-select crossings plot datasheet-plots test pytest signoff clean

all: setup cosim netlists stimulus model-stimulus column-schematic layout

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cosim: $(COSIM_DIR)/ikat_cal_ctrl_cosim.so

# vlnggen names its library after a .v source only, so an .sv build comes out as a bare .so
$(COSIM_DIR)/ikat_cal_ctrl_cosim.so: rtl/ikat_cal_ctrl.sv rtl/ikat_cal_ctrl_cosim.sv
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen \
		$(abspath rtl/ikat_cal_ctrl_cosim.sv) $(abspath rtl/ikat_cal_ctrl.sv)
	mv $(COSIM_DIR)/.so $@

GENERATED := spice/ikat_bit_slice.spice spice/ikat_array.spice spice/ikat_macro.spice \
	spice/ikat_row_decoder.spice spice/ikat_timing.spice benches/decoder.sp benches/timing.sp

netlists: setup
	$(PYTHON) -m netlists.write_levels spice
	$(PYTHON) -m netlists.write_row_decoder spice/ikat_row_decoder.spice
	$(PYTHON) -m netlists.write_timing spice/ikat_timing.spice
	$(PYTHON) -m netlists.write_decoder_bench benches/decoder.sp
	$(PYTHON) -m netlists.write_timing_bench benches/timing.sp
	git diff --exit-code -- $(GENERATED)

stimulus: setup
	$(PYTHON) -m ikat.pattern benches/macro_stimulus.inc benches/macro_expected.json
	git diff --exit-code -- benches/macro_stimulus.inc benches/macro_expected.json

# the drawn column's schematic with every subcircuit under it, for its own configuration
COLUMN_PARTS := ikat_bitcell ikat_precharge ikat_mux_leg ikat_write_driver ikat_sense_amp ikat_column_sense

column-schematic: build/column/ikat_column_sense.spice

build/column/ikat_column_sense.spice: $(COLUMN_PARTS:%=spice/%.spice)
	mkdir -p $(@D)
	cat $^ > $@

# the drawn column from its Magic script; magic stays at its prompt after a script error, so
# stdin is closed and the GDS is checked
layout: build/layout/ikat_column_sense.gds

build/layout/ikat_column_sense.gds: layout/ikat_column_sense.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null
	test -s $@

macro: all
	signoff sim signoff/ikat.toml macro --corner $(CORNER) --at ripple_mv=0 -j 1

offset: all
	signoff sim signoff/ikat.toml offset --corner $(CORNER) --samples 3

hold: all
	signoff sim signoff/ikat.toml hold --corner $(CORNER)

# one design bench at one corner, e.g. make bench BENCH=cell_read CORNER=sf_0C_1v62
bench: all
	signoff sim benches/design.toml $(BENCH) --corner $(CORNER) -j 1 --out build/design/$(BENCH).$(CORNER)

# the half-selected cell over a whole wordline pulse with its bitlines clamped, every corner and ripple level
half-select: all
	signoff sim benches/design.toml half_select --at ripple_mv=0,150,250 -j 4 --out build/design/half_select
	grep -H -E "^(high_min_v|margin_v|split_v|upset) = " build/design/half_select/spec/half_select/*/run.log

# each block's shortest bench at the corner crossings, outside CI; results go into doc/notes.md by hand
CROSSING_BENCHES := cell_read cell_write cell_hold half_select sense timing decoder
CROSSINGS := ss_0C_1v62:temp=85 ff_85C_1v98:vdd=1.62 ff_85C_1v98:temp=0 fs_85C_1v98:vdd=1.62,temp=0 \
	sf_0C_1v62:vdd=1.98,temp=85

crossings: all
	rm -rf build/crossings && mkdir -p build/crossings
	for crossing in $(CROSSINGS); do \
		corner=$${crossing%%:*}; settings=$${crossing#*:}; \
		at=$$(echo $$settings | sed 's/,/ --at /g'); \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim benches/design.toml $$bench --corner $$corner --at $$at -j 1 \
				--out build/crossings/$$bench.$$corner.$$(echo $$settings | tr ',=' '__') \
				| head -n 1 >> build/crossings/summary.txt & \
		done; wait; \
	done
	for run in build/crossings/*/; do \
		echo "$$(basename $$run): $$(grep -h -E '^[a-z_0-9]+ = ' $$run/spec/*/*/run.log | tr '\n' ' ')"; \
	done | tee build/crossings/figures.txt

# datasheet plot of one read from a macro record, e.g. make plot RAW=build/.../macro.raw CYCLE=33
plot: setup
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m ikat.plot $(RAW) $(CYCLE) doc/read_tt.png

# datasheet plots from a whole signoff run, e.g. make datasheet-plots RUN="CI of 1234abc"
VALUES ?= build/signoff/ikat/spec/values.csv
datasheet-plots: setup
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m ikat.datasheet_plots $(VALUES) doc "$(RUN)"

pytest: setup
	$(PYTHON) -m pytest -q tests
	@echo "== $$(date -u '+%Y-%m-%d %H:%M:%S') unit tests passed"

signoff: all
	@echo "== $$(date -u '+%Y-%m-%d %H:%M:%S') signoff run of the drawn column starts"
	signoff run signoff/ikat_column_sense.toml
	@echo "== $$(date -u '+%Y-%m-%d %H:%M:%S') signoff run of the macro starts"
	signoff run signoff/ikat.toml

test: pytest signoff

clean:
	rm -rf build

# targets of the model, the controller's benches and its flow
include $(wildcard mk/*.mk)
