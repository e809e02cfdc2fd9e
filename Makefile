CONFIG  := signoff/asaki.toml
PATTERN ?= checker
SEEDS   ?= 20
CORNER  ?= ff
JOBS    ?= 2

corner_of = $(or $(filter typ slow fast sf fs,$(1)),$(if $(filter tt,$(1)),typ),$(if $(filter ss,$(1)),slow),$(if $(filter ff,$(1)),fast))

# supply and temperature of each corner, as the locked limits give them; VDD and T default to CORNER's own
vdd_typ := 1.2
vdd_slow := 1.08
vdd_fast := 1.32
vdd_sf := 1.32
vdd_fs := 1.08
temp_typ := 27
temp_slow := -40
temp_fast := 85
temp_sf := 85
temp_fs := -40
VDD ?= $(vdd_$(call corner_of,$(CORNER)))
T   ?= $(temp_$(call corner_of,$(CORNER)))

# HB empty runs the chosen code, which benches/vref_table.inc holds
HB ?=

# Variables are checked when make reads this file, so a bad value stops every target before it builds
# or simulates anything, with the variable's name and range.
goals := $(or $(MAKECMDGOALS),all)
uses = $(filter $(1),$(goals))
define check
$(eval problem := $(shell python3 scripts/check_var.py $(1) 2>&1))
$(if $(problem),$(error $(problem)))
endef

ifneq ($(call uses,typ corners retention pex trip disturb ioff vneg holdbias crossings model hbsweep hbrecovery standby),)
$(call check,whole JOBS '$(JOBS)' 1 64)
endif
ifneq ($(call uses,typ),)
$(call check,choice PATTERN '$(PATTERN)' 'checker solid')
endif
ifneq ($(call uses,corners),)
$(call check,whole SEEDS '$(SEEDS)' 1 200)
endif
ifneq ($(call uses,retention),)
$(call check,choice CORNER '$(CORNER)' 'tt ss ff sf fs typ slow fast')
$(call check,range VDD '$(VDD)' 1.08 1.32)
$(call check,range T '$(T)' -40 85)
ifneq ($(HB),)
$(call check,whole HB '$(HB)' 0 7)
endif
endif

SIM = signoff sim $(CONFIG) -j $(JOBS)

# every bench of the configuration simulates the drawn column and latch from their reduced netlists
DRAWN := build/netlist/column.spice

# crossings of the supply, temperature and passive ranges, defined in benches/crossings.toml
CROSSINGS := ss_hv_cold,ff_lv_hot,ff_cold,ss_bcs,ff_wcs
CROSS = signoff sim benches/crossings.toml -j $(JOBS) --corner $(CROSSINGS)

.PHONY: all rtl typ corners retention column pex model bist flow test ioff holdbias vneg trip disturb crossings signoff clean

all: rtl

rtl:
	bash scripts/rtl_build.sh

typ: $(DRAWN)
	PATTERN=$(PATTERN) bash scripts/rtl_build.sh
	$(SIM) pattern --corner typ --samples 0
	bash scripts/rtl_build.sh

corners: rtl $(DRAWN)
	$(SIM) pattern --corner typ,slow,fast,sf,fs,ss_bcs --samples 0
	$(SIM) column --corner typ --samples $(SEEDS)

retention: $(DRAWN)
	bash scripts/rtl_build.sh
	$(SIM) retention --corner $(call corner_of,$(CORNER)) --samples 0 --at vdd=$(VDD) --at temp=$(T) $(if $(HB),--at hb_code=$(HB))

trip: $(DRAWN)
	$(SIM) trip --corner typ,slow,fast,sf,fs,ss_bcs --samples 0 --at idle_case=1

disturb: rtl $(DRAWN)
	$(SIM) disturb --corner fast,sf --samples 0 --at data=0,1

ioff: $(DRAWN)
	$(SIM) ioff --corner fast --samples 0

# the negative rail at every supply step and at both temperature ends, and the second kick's mismatch at the cold corners
vneg: $(DRAWN)
	$(SIM) vneg --corner typ,slow,fast,sf,fs,ss_bcs --samples 0 --at vdd=1.08,1.14,1.2,1.26,1.32 --at temp=-40,27,85 --at data=0,1 --out build/vneg
	$(SIM) vneg --corner slow,fs,ss_bcs --samples 20 --at vdd=1.08,1.2,1.26,1.32 --at data=1 --out build/vneg_mismatch

holdbias: $(DRAWN)
	$(SIM) holdbias --corner typ,slow,fast,sf,fs --samples 0 --at code=0,1,2,3,4,5,6,7

# retention of two cells read until both have crossed, for every hold-bias code from 3 to 7
.PHONY: hbsweep
hbsweep: rtl $(DRAWN)
	$(SIM) retention_long --corner fast,typ,slow --samples 0 --at hb_code=3,4,5,6,7 --out build/hbsweep
	python3 scripts/retention_sweep.py build/hbsweep

# A crossing can miss a row that is judged at the corners (a retention bound, for one), so every bench runs on.
crossings: rtl $(DRAWN)
	-$(CROSS) window --samples 0 --out build/crossings/window
	-$(CROSS) retention --samples 0 --out build/crossings/retention
	-$(CROSS) access --samples 0 --out build/crossings/access
	-$(CROSS) victim --samples 0 --out build/crossings/victim
	-$(CROSS) trip --samples 0 --at idle_case=1 --out build/crossings/trip
	-$(CROSS) offset --samples 10 --out build/crossings/offset
	-$(CROSS) holdbias --samples 0 --at code=0,1,2,3,4,5,6,7 --out build/crossings/holdbias
	-$(CROSS) vneg --samples 0 --at data=0,1 --out build/crossings/vneg

KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The kit's PCells load only inside the klayout binary, so the drawing needs it and PYTHON_EXE only renders the figure.
# signoff/column.toml names the reduced netlists that this recipe makes, so the extraction runs with those names empty.
column:
	@command -v klayout >/dev/null || { echo "make column: klayout is not on PATH (KLayout 0.30 draws the column from the kit's PCells)"; exit 1; }
	@"$(PYTHON_EXE)" -c "import klayout.lay" 2>/dev/null || { echo "make column: PYTHON_EXE ('$(PYTHON_EXE)') must name a Python with the klayout module, which renders doc/column_layout.png"; exit 1; }
	@test -d "$(KLAYOUT_TECH)" || { echo "make column: no KLayout technology at $(KLAYOUT_TECH); set PDK_ROOT"; exit 1; }
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r scripts/draw_column.py -rd out=build/gds/column.gds
	$(PYTHON_EXE) scripts/column_figure.py build/gds/column.gds doc/column_layout.png
	signoff extract signoff/column.toml -D column_netlist= -D latch_netlist= column sense_latch
	mkdir -p build/netlist
	python3 scripts/reduce_netlist.py build/extracted/column.spice build/netlist/column.spice
	python3 scripts/reduce_netlist.py build/extracted/sense_latch.spice build/netlist/sense_latch.spice

$(DRAWN):
	$(MAKE) --no-print-directory column

# the pattern and retention benches with the drawn column extracted and placed in the array, as the
# configuration lists it with its layout
pex: column rtl
	$(SIM) pattern --corner typ,slow,fast,sf,fs,ss_bcs --samples 0 --out build/pex/pattern
	$(SIM) retention --corner fast,typ --samples 0 --out build/pex/retention

model: rtl $(DRAWN)
	$(SIM) model --corner typ,slow,fast,sf,fs,ss_bcs --samples 0 --out build/model

bist:
	bash scripts/bist.sh

# HB after a stress hold of the test mode, which sets the wait before its first read
.PHONY: hbrecovery
hbrecovery:
	$(SIM) hbrecovery --corner slow,fast --samples 0

flow:
	bash scripts/flow.sh build/flow
	mkdir -p build/netlist
	cp build/flow/asaki_ctrl.spice build/netlist/asaki_ctrl.spice

# standby power of the macro with the routed controller at the five corners, for the datasheet (outside CI)
.PHONY: standby
standby: $(DRAWN)
	@test -f build/netlist/asaki_ctrl.spice || { echo "make standby: no routed controller netlist; run make flow first"; exit 1; }
	$(SIM) standby --corner typ,slow,fast,sf,fs --samples 0 --out build/standby

# the datasheet's plots from the runs of make hbsweep and make model
.PHONY: plots
plots:
	$(PYTHON_EXE) scripts/plot_hbsweep.py build/hbsweep doc/hbsweep.png
	$(PYTHON_EXE) scripts/plot_margin.py build/model/spec/model/*/model_params.svh --out doc/margin_hold.png --source "make model (build/model)"

test: rtl
	bash scripts/rtl_test.sh
	bash tests/rtl/bist_test.sh
	python3 -m unittest discover -s tests/measure
	python3 -m unittest discover -s tests/pex
	python3 -m unittest discover -s tests/flow
	python3 -m unittest discover -s tests/model
	python3 tests/decode/test_decode.py
	python3 tests/offset/test_offset_bench.py
	python3 tests/offset/test_trip_pick.py
	bash tests/make/test_vars.sh

signoff: rtl $(DRAWN)
	signoff run $(CONFIG)

clean:
	rm -rf build
