LOGIC_DIR := build/logic
LOGIC_DESIGN := model/ikat_macro_model.sv rtl/ikat_cal_ctrl.sv
LOGIC_PARAMS ?= tests/cases/model_params_typical.txt
LOGIC_FAULT ?= tests/faults/cal_ctrl_majority_threshold.patch
SIGMA_MV ?= 5
STEP_MV ?= 3
DRAWS ?= 1000
DRAW_SEED ?= 1
PATTERN_COUNT ?= 20000
PATTERN_SEED ?= 11

.PHONY: logic logic-fault logic-yield logic-pattern

# the logic bench as signoff runs it
logic: setup
	rm -rf $(LOGIC_DIR)/run
	SIGNOFF_DIR=$(LOGIC_DIR)/run $(PYTHON) -m ikat.logic_bench

# the logic bench on a patched copy of the sources, which must report failures
logic-fault: setup
	rm -rf $(LOGIC_DIR)/faultcopy $(LOGIC_DIR)/faultrun
	mkdir -p $(LOGIC_DIR)/faultcopy
	cp -r ikat model rtl tests $(LOGIC_DIR)/faultcopy/
	cd $(LOGIC_DIR)/faultcopy && patch -p1 < $(CURDIR)/$(LOGIC_FAULT)
	cd $(LOGIC_DIR)/faultcopy && SIGNOFF_DIR=$(CURDIR)/$(LOGIC_DIR)/faultrun $(CURDIR)/$(PYTHON) -m ikat.logic_bench \
		> $(CURDIR)/$(LOGIC_DIR)/faultrun.txt; status=$$?; cat $(CURDIR)/$(LOGIC_DIR)/faultrun.txt; exit $$status
	grep -E -q '^failures = [1-9]' $(LOGIC_DIR)/faultrun.txt

# long records on the model, outside CI: calibration yield over offset draws, e.g.
# make logic-yield SIGMA_MV=5 STEP_MV=3, and a long random pattern of writes and reads
logic-yield:
	mkdir -p $(LOGIC_DIR)/yield
	iverilog -g2012 -o $(LOGIC_DIR)/yield/yield.vvp tests/logic/ikat_cal_yield_tb.sv $(LOGIC_DESIGN)
	vvp -n $(LOGIC_DIR)/yield/yield.vvp +params=$(LOGIC_PARAMS) +sigma_mv=$(SIGMA_MV) +step_mv=$(STEP_MV) \
		+draws=$(DRAWS) +draw_seed=$(DRAW_SEED) > $(LOGIC_DIR)/yield/yield.log; \
		status=$$?; cat $(LOGIC_DIR)/yield/yield.log; exit $$status

logic-pattern:
	mkdir -p $(LOGIC_DIR)/pattern
	iverilog -g2012 -o $(LOGIC_DIR)/pattern/pattern.vvp tests/logic/ikat_cal_ctrl_tb.sv $(LOGIC_DESIGN)
	vvp -n $(LOGIC_DIR)/pattern/pattern.vvp +params=$(LOGIC_PARAMS) +pattern_count=$(PATTERN_COUNT) \
		+pattern_seed=$(PATTERN_SEED) > $(LOGIC_DIR)/pattern/pattern.log; \
		status=$$?; grep -E '^(failure|pattern_|failures)' $(LOGIC_DIR)/pattern/pattern.log; exit $$status
	grep -q '^failures = 0$$' $(LOGIC_DIR)/pattern/pattern.log
