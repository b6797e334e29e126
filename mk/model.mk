.PHONY: model model-stimulus model-corners model-fault

MODEL_CORNERS := tt_25C_1v80,ss_0C_1v62,ff_85C_1v98,fs_85C_1v98,sf_0C_1v62
MODEL_FAULT := tests/faults/timing_long_sae_cells.patch
MODEL_FAULT_COPY := build/model/faultcopy

# the model bench at one corner, e.g. make model CORNER=ss_0C_1v62
model: all model-stimulus
	signoff sim signoff/ikat.toml model --corner $(CORNER) -j 1 --out build/model/$(CORNER)

# the short read's stimulus is generated and committed, like the pattern's
model-stimulus: setup
	$(PYTHON) -m ikat.model_stimulus benches/model_stimulus.inc
	git diff --exit-code -- benches/model_stimulus.inc

model-corners: all model-stimulus
	signoff sim signoff/ikat.toml model --corner $(MODEL_CORNERS) -j 2 --out build/model/corners

# the planted timing fault on a copy of the project, at the slow corner; build/ is left out of the copy
# because the copy lives inside it, and only the controller library and the drawn column are carried over
model-fault: all model-stimulus
	rm -rf $(MODEL_FAULT_COPY)
	mkdir -p $(MODEL_FAULT_COPY)/build
	cp -r $(filter-out build,$(wildcard *)) $(MODEL_FAULT_COPY)/
	cp -r build/cosim build/column build/layout $(MODEL_FAULT_COPY)/build/
	cd $(MODEL_FAULT_COPY) && patch -p1 < $(MODEL_FAULT) && \
		signoff sim signoff/ikat.toml model --corner ss_0C_1v62 -j 1 --out build/model/fault
