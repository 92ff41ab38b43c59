# records of the real-number model that take too long for CI, written under build/model
MODEL_RECORDS := build/model
MODEL_SIM := $(MODEL_RECORDS)/sim/spec/model

.PHONY: model-bench model-vref model-yield

# the model bench at the three corners, whose parameter files and sweeps the records read; one corner at a
# time, since each runs two ngspice processes
model-bench: build/wt_decoder.sp $(CORE_GDS) $(CORE_EXTRACTED)
	signoff sim $(CONFIG) model --corner tt,slow,fast --samples 0 -j 1 --out $(MODEL_RECORDS)/sim

model-vref: model-bench
	python3 model/records.py vref --sim $(MODEL_RECORDS)/sim --out $(MODEL_RECORDS)/vref | tee $(MODEL_RECORDS)/vref.log

model-yield: model-bench
	python3 model/records.py yield --sim $(MODEL_RECORDS)/sim --out $(MODEL_RECORDS)/yield | tee $(MODEL_RECORDS)/yield.log
