CONFIG := signoff/sawgrass.toml
BENCH ?= threshold
CORNER ?= tt

.PHONY: all rtl slice bench test signoff ci pattern clean

all: rtl

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# whole slice at typical, edge bits of the target column
slice: rtl
	signoff sim $(CONFIG) slice --corner tt

# one bench at one corner
bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	python3 -c 'import pytest' 2>/dev/null || python3 -m pip install -q pytest
	python3 -m pytest -q tests

# photocurrents of the step pattern, regenerated from one pixel at typical
pattern:
	python3 benches/pattern.py calibrate

signoff: rtl
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build spec
