# Frame-memory column

PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff
SIGNAL_FULL_SCALE ?= 1.0
PYTHON_EXE ?= python3
JOBS ?= 2

.PHONY: all rtl gds picture pattern tests column bench sequencer signoff check references crossings mismatch corners-table records plots flow clean

all: rtl

# Sequencer for d_cosim
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Drawn core, from its klayout.db script
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# Give each KLayout run a temporary folder of its own: the kit's PCell library writes its
# preprocessed modules into the temporary folder under fixed names and deletes them, so two runs
# at once, as in two planted faults' builds, break each other
KLAYOUT = tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r

gds: build/gds/integrator.gds build/gds/memory_column.gds build/gds/column_buffer.gds build/gds/column.gds

build/gds/integrator.gds: layout/integrator.py
	mkdir -p build/gds
	$(KLAYOUT) layout/integrator.py && rm -rf $$tmp

build/gds/memory_column.gds: layout/memory_column.py
	mkdir -p build/gds
	$(KLAYOUT) layout/memory_column.py && rm -rf $$tmp

build/gds/column_buffer.gds: layout/column_buffer.py
	mkdir -p build/gds
	$(KLAYOUT) layout/column_buffer.py && rm -rf $$tmp

# The three drawn blocks stacked in the column's strip, placement only
build/gds/column.gds: layout/column.py build/gds/integrator.gds build/gds/memory_column.gds build/gds/column_buffer.gds
	$(PYTHON_EXE) layout/column.py

# Layout pictures for the README, committed with their generator
picture: gds
	$(PYTHON_EXE) layout/render.py
	$(PYTHON_EXE) layout/render.py build/gds/memory_column.gds doc/memory_column_layout.png 300
	$(PYTHON_EXE) layout/render.py build/gds/column_buffer.gds doc/column_buffer_layout.png 600
	$(PYTHON_EXE) layout/render.py build/gds/column.gds doc/column_layout.png 300

# Column bench stimulus, committed with its generator
pattern:
	$(PYTHON) benches/pattern.py benches/column_pattern.spice $(SIGNAL_FULL_SCALE)

tests:
	$(PYTHON) -m pytest -q tests

# One bench at one corner while designing
column: rtl gds
	$(SIGNOFF) sim signoff/column.toml column --corner $(CORNER)

bench: rtl gds
	$(SIGNOFF) sim signoff/column.toml $(BENCH) --corner $(CORNER)

# Sequencer bench and reset test in Icarus, into build/sequencer
sequencer:
	$(PYTHON) benches/sequencer.py

signoff: rtl gds
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# What CI runs
# Run every configuration in signoff/ and fail if any fails. The column's sign-off takes all the
# cores for most of CI, so run the others beside it, each line of theirs tagged with its name.
COLUMN_CONFIG = signoff/column.toml
CONFIGS = $(COLUMN_CONFIG) $(filter-out $(COLUMN_CONFIG) signoff/%.limits.toml,$(wildcard signoff/*.toml))
BESIDE = $(filter-out $(COLUMN_CONFIG),$(CONFIGS))

check: rtl gds tests
	@echo "open items in signoff/pending:"
	@cat signoff/pending
	@rm -rf build/check && mkdir -p build/check
	@for config in $(BESIDE); do \
	  name=$$(basename $$config .toml); \
	  echo "== sign-off of $$config, beside the column's"; \
	  ( $(SIGNOFF) run $$config 2>&1; echo $$? > build/check/$$name.status ) | sed -u "s/^/[$$name] /" & \
	 done; \
	 echo "== sign-off of $(COLUMN_CONFIG)"; \
	 status=0; $(SIGNOFF) run $(COLUMN_CONFIG) || status=1; \
	 wait; \
	 for config in $(BESIDE); do \
	  name=$$(basename $$config .toml); \
	  code=$$(cat build/check/$$name.status 2>/dev/null || echo missing); \
	  echo "== $$config ended with $$code"; \
	  [ "$$code" = 0 ] || status=1; \
	 done; \
	 exit $$status

# Reference and bus loads of one idle column and the current of a sleeping one, for the datasheet
references: rtl gds
	$(SIGNOFF) sim signoff/column.toml references --corner tt,ss,ff,sf,fs -j $(JOBS) --out build/references

# Runs outside CI, recorded in doc/corners.rst
crossings: rtl gds
	$(PYTHON) benches/crossings.py crossings --jobs $(JOBS)

mismatch: rtl gds
	$(PYTHON) benches/crossings.py mismatch --jobs $(JOBS)

# Tables of doc/corners.rst from the last two runs
corners-table:
	$(PYTHON) benches/crossings.py rst

# Long records from the model, with the parameters of one model and one noise bench run
LINEARITY_RUN ?= build/signoff/column/spec/model/ss
DROOP_RUN ?= build/signoff/column/spec/model/ff
NOISE_RUN ?= build/signoff/column/spec/noise/ff_temp_85
records:
	$(PYTHON) model/records.py linearity $(LINEARITY_RUN)
	$(PYTHON) model/records.py droop $(DROOP_RUN)
	$(PYTHON) model/records.py noise $(NOISE_RUN)

# Datasheet plots and row table from the last sign-off run and the records, committed with their generator
plots:
	$(PYTHON) doc/plots.py

# Sequencer through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build
