# ----------------------------------------------------------------------
# Makefile    HUBCAT simulation, tests and sign-off
# ----------------------------------------------------------------------

CONFIG  := signoff/hubcat.toml
SIGNOFF := signoff
PYTHON  := python3
JOBS    := $(shell nproc)

.PHONY: all rtl typ corners mismatch test unit signoff clean

all: typ

# ---------------------------------------------------------------- encoder for d_cosim

rtl: build/rtl/encoder.vvp

build/rtl/encoder.vvp: rtl/encoder.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- converter at typical

typ: rtl
	-$(SIGNOFF) sim $(CONFIG) convert --corner tt --out build/typ -j 1
	@grep -h "^record:" build/typ/spec/convert/tt/post.log

# ---------------------------------------------------------------- records under runs/
# Both targets write their record whatever the verdict, so a miss is kept too.

BENCHES := convert tree thresholds regen preamp bias e2c stress power headroom

corners: rtl
	mkdir -p build/corners
	-$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt,slow,fast --samples 0 --out build/corners/sim -j $(JOBS) \
		> build/corners/signoff.log 2>&1
	cp build/corners/signoff.log build/corners/sim/
	$(PYTHON) benches/record.py build/corners/sim corners

mismatch: rtl
	mkdir -p build/mismatch
	-$(SIGNOFF) sim $(CONFIG) thresholds --corner tt,slow,fast --samples 30 --out build/mismatch/sim -j $(JOBS) \
		> build/mismatch/signoff.log 2>&1
	cp build/mismatch/signoff.log build/mismatch/sim/
	JOBS=$(JOBS) $(PYTHON) benches/mismatch.py build/mismatch/groups tt 5 > build/mismatch/contributions.md
	cat build/mismatch/contributions.md
	$(PYTHON) benches/record.py build/mismatch/sim mismatch build/mismatch/contributions.md

# ---------------------------------------------------------------- tests

test: unit signoff

unit: rtl
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	bash tests/test_encoder.sh

signoff: rtl
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
