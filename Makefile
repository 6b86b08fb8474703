# Frame-memory column

PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff
SIGNAL_FULL_SCALE ?= 1.0

.PHONY: all rtl pattern tests column bench signoff check clean

all: rtl

# Sequencer for d_cosim
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Column bench stimulus, committed with its generator
pattern:
	$(PYTHON) benches/pattern.py benches/column_pattern.spice $(SIGNAL_FULL_SCALE)

tests:
	$(PYTHON) -m pytest -q tests

# One bench at one corner while designing
column: rtl
	$(SIGNOFF) sim signoff/column.toml column --corner $(CORNER)

bench: rtl
	$(SIGNOFF) sim signoff/column.toml $(BENCH) --corner $(CORNER)

signoff: rtl
	$(SIGNOFF) run signoff/column.toml

# What CI runs
check: rtl tests
	@echo "open items in signoff/pending:"
	@cat signoff/pending
	$(SIGNOFF) run signoff/column.toml

clean:
	rm -rf build
