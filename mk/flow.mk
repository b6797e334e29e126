.PHONY: flow

# the controller through the kit's stock OpenROAD flow, outside signoff
flow: setup
	$(PYTHON) -m ikat.flow_bench build/flow/run
