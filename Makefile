CONFIG := signoff/sawgrass.toml
BENCH ?= threshold
CORNER ?= tt
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all rtl slice bench test signoff ci pattern clean

all: rtl
all: layout

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# drawn bump column and its picture in doc/
.PHONY: layout
layout:
	$(PYTHON_EXE) layout/bumpcol.py

# whole slice at typical, edge bits of the target column
slice: rtl
	signoff sim $(CONFIG) slice --corner tt

# one bench at one corner
bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	python3 -c 'import pytest' 2>/dev/null || python3 -m pip install -q pytest
	python3 -m pytest -q tests

# the row sequencer through the kit's stock OpenROAD flow, into build/flow/
.PHONY: flow
flow:
	python3 flow/run.py

# committed tt parameters of the column model, which the logic testbench reads
.PHONY: model_params
model_params:
	signoff sim $(CONFIG) model --corner tt --out build/model_params
	cp build/model_params/spec/model/tt/column_params.sv model/column_params.sv

# datasheet plots from the data of one whole sign-off run
RUN ?= build/signoff/sawgrass
LABEL ?= run $(RUN)
.PHONY: plots
plots:
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	python3 doc/plots.py $(RUN) --label "$(LABEL)" --out doc

# photocurrents of the step pattern, regenerated from the pixel at each corner
pattern:
	python3 benches/pattern.py calibrate

signoff: layout
signoff: rtl
	signoff run $(CONFIG)

# each block's shortest bench at the corners where the specification's ranges cross, outside CI
.PHONY: crossings
crossings: rtl
	python3 crossings/limits.py
	python3 crossings/run.py

# the slice's step pattern over fixed mismatch seeds at typical, two at a time, outside CI
SEEDS ?= 3
.PHONY: slice_mismatch
slice_mismatch: rtl
	mkdir -p build/slice_mismatch
	bash -o pipefail -c 'signoff sim crossings/slice_mismatch.toml slice --corner tt --samples $(SEEDS) -j 2 \
	  --out build/slice_mismatch/runs 2>&1 | tee build/slice_mismatch/results.txt'

ci:
	bash .ci/run

clean:
	rm -rf build spec
