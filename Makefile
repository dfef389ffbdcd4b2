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
	python3 -c 'import pytest, numpy, scipy' 2>/dev/null || python3 -m pip install -q pytest numpy scipy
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

# the 64 columns' loads of the array start-up bench, generated from the blocks in ip/
.PHONY: array_loads
array_loads:
	python3 benches/array_column.py loads > benches/array_loads.inc

# photocurrents of the step pattern, regenerated from the pixel at each corner
pattern:
	python3 benches/pattern.py calibrate

signoff: layout
signoff: rtl
	signoff run $(CONFIG)

# each block's shortest bench at the corners where the specification's ranges cross, outside CI
.PHONY: crossings
crossings: rtl layout
	python3 crossings/limits.py
	python3 crossings/run.py

# the slice's step pattern over fixed mismatch seeds at typical, two at a time, outside CI
SEEDS ?= 3
.PHONY: slice_mismatch
slice_mismatch: rtl layout
	mkdir -p build/slice_mismatch
	bash -o pipefail -c 'signoff sim crossings/slice_mismatch.toml slice --corner tt --samples $(SEEDS) -j 2 \
	  --out build/slice_mismatch/runs 2>&1 | tee build/slice_mismatch/results.txt'

# the sigma bench over mismatch seeds on the extracted column at three corners, outside CI, and its spread
MISMATCH_CORNERS ?= tt ss_cold ff_hot
MISMATCH_SEEDS_tt ?= 200
MISMATCH_SEEDS_ss_cold ?= 40
MISMATCH_SEEDS_ff_hot ?= 40
MISMATCH_JOBS ?= 2
.PHONY: mismatch
mismatch: layout
	python3 -c 'import scipy' 2>/dev/null || python3 -m pip install -q numpy scipy
	mkdir -p build/mismatch
	(git rev-parse HEAD; git status --short ip; md5sum ip/*.sp; head -n 5 ip/pixel.sp) > build/mismatch/source.txt
	$(foreach corner,$(MISMATCH_CORNERS),/usr/bin/time -f '%e s elapsed, %U s user, %S s system' -o build/mismatch/$(corner).time \
	  bash -o pipefail -c 'signoff sim $(CONFIG) sigma --corner $(corner) --samples $(MISMATCH_SEEDS_$(corner)) -j $(MISMATCH_JOBS) \
	  --out build/mismatch/$(corner) 2>&1 | tee build/mismatch/$(corner).txt' || true;)
	python3 crossings/mismatch.py $(foreach corner,$(MISMATCH_CORNERS),$(corner):build/mismatch/$(corner):$(MISMATCH_SEEDS_$(corner))) \
	  --out build/mismatch/summary.txt

ci:
	bash .ci/run

clean:
	rm -rf build spec
