VENV := build/venv
PYTHON := $(VENV)/bin/python3
COSIM_DIR := build/cosim
CORNER ?= tt_25C_1v80
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup cosim netlists stimulus macro offset hold bench plot test pytest signoff clean

all: setup cosim netlists stimulus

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
	$(PYTHON) spice/levels.py
	$(PYTHON) spice/row_decoder_gen.py spice/ikat_row_decoder.spice
	$(PYTHON) spice/timing_gen.py spice/ikat_timing.spice
	$(PYTHON) benches/decoder_bench_gen.py benches/decoder.sp
	$(PYTHON) benches/timing_bench_gen.py benches/timing.sp
	git diff --exit-code -- $(GENERATED)

stimulus: setup
	$(PYTHON) -m ikat.pattern benches/macro_stimulus.inc benches/macro_expected.json
	git diff --exit-code -- benches/macro_stimulus.inc benches/macro_expected.json

macro: all
	signoff sim signoff/ikat.toml macro --corner $(CORNER) --at ripple_mv=0 -j 1

offset: all
	signoff sim signoff/ikat.toml offset --corner $(CORNER) --samples 3

hold: all
	signoff sim signoff/ikat.toml hold --corner $(CORNER)

# one design bench at one corner, e.g. make bench BENCH=cell_read CORNER=sf_0C_1v62
bench: all
	signoff sim benches/design.toml $(BENCH) --corner $(CORNER) -j 1 --out build/design/$(BENCH).$(CORNER)

# datasheet plot of one read from a macro record, e.g. make plot RAW=build/.../macro.raw CYCLE=32
plot: setup
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m ikat.plot $(RAW) $(CYCLE) doc/read_tt.png

pytest: setup
	$(PYTHON) -m pytest -q tests
	@echo "== $$(date -u '+%Y-%m-%d %H:%M:%S') unit tests passed"

signoff: all
	@echo "== $$(date -u '+%Y-%m-%d %H:%M:%S') signoff run starts"
	signoff run signoff/ikat.toml

test: pytest signoff

clean:
	rm -rf build
