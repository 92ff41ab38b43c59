CONFIG := signoff/waver_trim.toml
TYPICAL_BENCHES := op line startup trim psrr stability codestep

export PDK := ihp-sg13g2

.PHONY: all typical test unit signoff step-mc crossings plots clean

all: typical

include logic/logic.mk
include layout/layout.mk
include model/model.mk

typical: build/wt_decoder.sp $(CORE_GDS) $(CORE_EXTRACTED)
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 | grep -E "^$$bench tt" || exit 1; \
	done

test: unit antenna netcap core-signoff signoff

unit: build/wt_decoder.sp $(CORE_GDS) $(CORE_EXTRACTED)
	python3 -m pytest -q tests

signoff: build/wt_decoder.sp $(CORE_GDS) $(CORE_EXTRACTED)
	signoff run $(CONFIG)

# the kit's antenna rules on the drawn core, which signoff does not run
.PHONY: antenna
antenna: $(CORE_GDS)
	python3 layout/antenna.py $(CORE_GDS)

step-mc: build/wt_decoder.sp
	python3 benches/step_mc.py

# the shortest bench of every block at the crossings of the ranges, recorded in doc/crossings.rst
crossings: build/wt_decoder.sp $(CORE_GDS) $(CORE_EXTRACTED)
	python3 benches/crossings.py

# the datasheet's curves, from fresh bench runs on the extracted core
plots: build/wt_decoder.sp $(CORE_GDS) $(CORE_EXTRACTED) doc/layout.png
	python3 doc/plots.py

clean:
	rm -rf build
