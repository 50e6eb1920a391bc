# ----------------------------------------------------------------------
# Makefile    HUBCAT simulation, tests and sign-off
# ----------------------------------------------------------------------

CONFIG  := signoff/hubcat.toml
SIGNOFF := signoff
PYTHON  := python3
JOBS    := $(shell nproc)

.PHONY: all rtl layout extract typ corners mismatch crossings test unit signoff clean

all: typ

# ---------------------------------------------------------------- encoder for d_cosim

rtl: build/rtl/encoder.vvp

build/rtl/encoder.vvp: rtl/encoder.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- drawn slice
# The GDS and the extraction stay under build/. The PNG is committed for the
# datasheet. Magic's own netlist comes from signoff extract with the
# project's extraction switched off (pex empty); layout/extracted.py then
# writes the netlist that every bench simulates.

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KPYTHON      := $(or $(PYTHON_EXE),python3)
SLICE_SPICE  := spice/slice.sp spice/tree_l2.sp spice/preamp.sp spice/latch.sp

layout: build/layout/slice.gds doc/slice_layout.png

build/layout/slice.gds: layout/slice.py layout/netlist.py $(SLICE_SPICE)
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KPYTHON) layout/slice.py $@

doc/slice_layout.png: build/layout/slice.gds layout/plot.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KPYTHON) layout/plot.py $< $@

extract: build/layout/slice_pex.spice

build/layout/slice_pex.spice: build/layout/slice.gds layout/extracted.py layout/netlist.py
	rm -rf build/layout/magic
	$(SIGNOFF) extract signoff/slice.toml -D pex= --out build/layout/magic
	$(PYTHON) layout/extracted.py build/layout/magic/netlists/slice.spice spice/slice.sp $@

# ---------------------------------------------------------------- converter at typical

typ: rtl extract
	-$(SIGNOFF) sim $(CONFIG) convert --corner tt --out build/typ -j 1
	@grep -h "^record:" build/typ/spec/convert/tt/post.log

# ---------------------------------------------------------------- records under runs/
# Both targets write their record whatever the verdict, so a miss is kept too.

BENCHES := convert tree thresholds regen preamp bias e2c stress power headroom

corners: rtl extract
	mkdir -p build/corners
	-$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt,slow,fast --samples 0 --out build/corners/sim -j $(JOBS) \
		> build/corners/signoff.log 2>&1
	cp build/corners/signoff.log build/corners/sim/
	$(PYTHON) benches/record.py build/corners/sim corners

mismatch: rtl extract
	mkdir -p build/mismatch
	-$(SIGNOFF) sim $(CONFIG) thresholds --corner tt,slow,fast --samples 30 --out build/mismatch/sim -j $(JOBS) \
		> build/mismatch/signoff.log 2>&1
	cp build/mismatch/signoff.log build/mismatch/sim/
	JOBS=$(JOBS) $(PYTHON) benches/mismatch.py build/mismatch/groups tt 5 > build/mismatch/contributions.md
	cat build/mismatch/contributions.md
	$(PYTHON) benches/record.py build/mismatch/sim mismatch build/mismatch/contributions.md

# ---------------------------------------------------------------- crossings, outside CI
# Each block's shortest bench at the crossings of the specification's ranges,
# two runs at a time on one thread each. Every case is one signoff sim run
# with its own folder; vdd and temp are always given, so that no row's own
# settings replace the crossing's. The sink_vce row adds a stress run at
# cmpin=0.125 (the low common-mode edge) to every stress case, beside the
# bench's own 0.075 (the high edge).

CROSS_CONFIG := benches/crossings.toml
CROSS_SHORT  := stress tree preamp regen e2c bias headroom thresholds
CROSS_CASES  := slow_cold fast_cold slow_hot fast_hot_low res_wcs_hbt_bcs res_bcs_hbt_wcs \
                plus3_slow_cold plus3_fast_cold iref_zero_cold iref_zero_hot

slow_cold        := $(CROSS_SHORT) --corner slow --at vdd=3.135 --at temp=-40
slow_hot         := $(CROSS_SHORT) --corner slow --at vdd=3.135 --at temp=85
fast_hot_low     := $(CROSS_SHORT) --corner fast --at vdd=3.135 --at temp=85
fast_cold        := $(CROSS_SHORT) --corner fast --at vdd=3.465 --at temp=-40
res_wcs_hbt_bcs  := $(CROSS_SHORT) --corner res_wcs_hbt_bcs --at vdd=3.135 --at temp=85
res_bcs_hbt_wcs  := $(CROSS_SHORT) --corner res_bcs_hbt_wcs --at vdd=3.465 --at temp=-40
plus3_slow_cold  := stress --corner slow --at vdd=3.135 --at temp=-40 --at level_dbfs=3
plus3_fast_cold  := stress --corner fast --at vdd=3.465 --at temp=-40 --at level_dbfs=3
iref_zero_cold   := stress headroom --corner fast --at vdd=3.465 --at temp=-40 --at iref_current=0
iref_zero_hot    := bias --corner fast --at vdd=3.465 --at temp=85 --at iref_current=0

crossings: rtl extract
	rm -rf build/cross
	mkdir -p build/cross
	-$(MAKE) -j 2 -k $(CROSS_CASES:%=build/cross/%.log)
	$(PYTHON) benches/record.py build/cross crossings

build/cross/%.log:
	-$(SIGNOFF) sim $(CROSS_CONFIG) $($*) --samples 0 --out build/cross/$* -j 1 > $@ 2>&1

# ---------------------------------------------------------------- model
# The model bench's block runs at every corner through signoff, without
# the transistor converter (MODEL_BLOCKS_ONLY), then the model's 4096-sample
# records against frequency and level, the record under runs/ and the
# datasheet's plot. Outside CI.

.PHONY: model

model: rtl extract
	rm -rf build/model/sim
	mkdir -p build/model
	-MODEL_BLOCKS_ONLY=1 $(SIGNOFF) sim $(CONFIG) model --corner tt,slow,fast --samples 0 --out build/model/sim -j 2 \
		> build/model/signoff.log 2>&1
	cp build/model/signoff.log build/model/sim/
	$(PYTHON) benches/model.py sweep build/model/sim build/model/sweep.md doc/model_enob.png
	$(PYTHON) benches/record.py build/model/sim model build/model/sweep.md

# ---------------------------------------------------------------- encoder testbench and flow
# The reset test and the Verilator testbench, then the stock OpenROAD flow
# with its slack at the slow and fast Liberty corners.

.PHONY: logic

logic:
	$(SIGNOFF) sim $(CONFIG) logic flow --out build/logic_sim
	@grep -h "^flow wall time" build/logic_sim/spec/flow/tt/command.log

# ---------------------------------------------------------------- tests

test: unit signoff

unit: rtl
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	bash tests/test_encoder.sh

signoff: rtl extract
	$(SIGNOFF) run signoff/slice.toml -j $(JOBS)
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build

# ---------------------------------------------------------------- datasheet
# make plots reruns the tree at every corner and the converter at tt, records
# both under runs/ and draws the PNGs of doc/. make datasheet reruns nothing;
# it reads DATASHEET_TABLE (signoff's spec/table.md, or a record under runs/),
# the latest records and the committed PNGs. DATASHEET_COMMIT names the commit
# that the sign-off run of DATASHEET_TABLE simulated (by default the checkout's).

PLOTS            := build/plots
DATASHEET_TABLE  ?= build/signoff/hubcat/spec/table.md
DATASHEET_COMMIT ?=

.PHONY: plots datasheet

plots: rtl extract
	rm -rf $(PLOTS)
	mkdir -p $(PLOTS)
	-$(SIGNOFF) sim $(CONFIG) tree --corner tt,slow,fast --out $(PLOTS)/tree -j 2 > $(PLOTS)/tree.log 2>&1
	-$(SIGNOFF) sim $(CONFIG) convert --corner tt --out $(PLOTS)/convert -j 1 > $(PLOTS)/convert.log 2>&1
	$(PYTHON) benches/record.py $(PLOTS) plots
	$(PYTHON) benches/plots.py tree $(PLOTS)/tree/spec/tree/tt $(PLOTS)/tree/spec/tree/slow \
		$(PLOTS)/tree/spec/tree/fast doc/tree_ac.png
	$(PYTHON) benches/plots.py codes $(PLOTS)/convert/spec/convert/tt doc/convert_codes.png
	$(PYTHON) benches/plots.py thresholds $$(ls runs/*-mismatch.md | tail -n 1) doc/threshold_errors.png

datasheet:
	$(PYTHON) benches/datasheet.py $(DATASHEET_TABLE) doc/datasheet.rst $(DATASHEET_COMMIT)
