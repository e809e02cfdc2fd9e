CONFIG  := signoff/asaki.toml
PATTERN ?= checker
SEEDS   ?= 20
CORNER  ?= ff
VDD     ?= 1.32
T       ?= 85
HB      ?= 6

corner_of = $(or $(filter typ slow fast sf fs,$(1)),$(if $(filter tt,$(1)),typ),$(if $(filter ss,$(1)),slow),$(if $(filter ff,$(1)),fast))

.PHONY: all rtl typ corners retention column pex model bist flow test ioff holdbias vneg signoff clean

all: rtl

rtl:
	bash scripts/rtl_build.sh

typ:
	PATTERN=$(PATTERN) bash scripts/rtl_build.sh
	signoff sim $(CONFIG) pattern --corner typ
	bash scripts/rtl_build.sh

corners: rtl
	signoff sim $(CONFIG) pattern --corner typ,slow,fast,sf,fs
	signoff sim $(CONFIG) column --samples $(SEEDS)

retention: rtl
	@test -n "$(call corner_of,$(CORNER))" || { echo "CORNER is one of tt ss ff sf fs (or typ slow fast)"; exit 2; }
	signoff sim $(CONFIG) retention --corner $(call corner_of,$(CORNER)) --at vdd=$(VDD) --at temp=$(T) --at hb_code=$(HB)

ioff:
	signoff sim $(CONFIG) ioff --corner fast

vneg:
	signoff sim $(CONFIG) vneg --corner slow --at vdd=1.08,1.32 --at temp=-40,85 --at data=0,1 -j 2
	signoff sim $(CONFIG) vneg --corner fast,sf,fs --at vdd=1.32 --at temp=-40,85 --at data=0,1 -j 2

holdbias:
	signoff sim $(CONFIG) holdbias --corner typ,slow,fast,sf,fs --at code=0,1,2,3,4,5,6,7 -j 2

column pex:
	@echo "not built yet: the drawn column (pending rows asaki:spec:pattern, retention, read_access and sense_offset on the extracted column)"; exit 1

model:
	@echo "not built yet: the real-number model (pending row asaki:spec:model_agreement)"; exit 1

bist:
	@echo "not built yet: the retention test mode (pending rows asaki:spec:bist and asaki:spec:bist_short_hold)"; exit 1

flow:
	@echo "not built yet: the OpenROAD flow of the controller (pending rows asaki:spec:flow_*)"; exit 1

test: rtl
	bash scripts/rtl_test.sh
	python3 -m unittest discover -s tests/measure
	python3 tests/decode/test_decode.py
	python3 tests/offset/test_offset_bench.py

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
