# ----------------------------------------------------------------------
# Makefile    HUBCAT simulation, tests and sign-off
# ----------------------------------------------------------------------

CONFIG  := signoff/hubcat.toml
SIGNOFF := signoff
PYTHON  := python3
JOBS    := $(shell nproc)

.PHONY: all rtl typ test unit signoff clean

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

# ---------------------------------------------------------------- tests

test: unit signoff

unit: rtl
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	bash tests/test_encoder.sh

signoff: rtl
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
