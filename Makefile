# ==================================================================
# Makefile  MELCOR column: main job, tests, one bench
# ==================================================================
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
BENCH   ?= column
CORNER  ?= tt

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM   := build/cosim/seq_cosim.vvp
CORE_GDS := build/gds/core.gds
ROW_RUN := build/signoff/melcor.sim.column/spec/column/tt

.PHONY: all cosim layout layout-plot test pytest signoff sim plot decide-corners decide-seeds clean

# ---- main job: the whole column at tt, its figures and a row plot ----
all: cosim layout
	$(SIGNOFF) sim signoff/melcor.toml column --corner tt
	$(MAKE) plot

plot:
	mkdir -p docs/plots
	$(PYTHON) -m melcor.plot_row $(ROW_RUN)/rows.txt docs/plots/column_row.png \
	  --title "column bench, tt, schematic (make): 30 mV row, gain 8"

# ---- sequencer in d_cosim ----
cosim: $(COSIM)

$(COSIM): rtl/seq.sv rtl/seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# ---- drawn core: GDS from the klayout.db script, and its picture ----
layout: $(CORE_GDS)

$(CORE_GDS): layout/core.py
	$(KLAYOUT_PYTHON) layout/core.py $@

layout-plot: $(CORE_GDS)
	$(KLAYOUT_PYTHON) layout/core.py $(CORE_GDS) --png docs/plots/core_layout.png

# ---- what CI runs ----
test: cosim pytest signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	@for config in $(CONFIGS); do \
	  echo "---- signoff run $$config ----"; \
	  $(SIGNOFF) run $$config; status=$$?; \
	  echo "---- seconds per bench run, $$config ----"; \
	  $(PYTHON) -m melcor.runtime build/signoff/$$(basename $$config .toml)/spec || exit 1; \
	  [ $$status -eq 0 ] || exit 1; \
	done

# ---- one bench at one corner ----
sim: cosim layout
	$(SIGNOFF) sim signoff/melcor.toml $(BENCH) --corner $(CORNER)

# ---- the range decision outside CI: every corner nominal, then 30 seeds at the worst ----
DECIDE_WORST ?= tt
decide-corners: cosim layout
	$(SIGNOFF) sim signoff/melcor.toml decide --corner tt,ss_cold,ss_hot,sf_cold,ff_hot --samples 0 -j 2

decide-seeds: cosim layout
	$(SIGNOFF) sim signoff/melcor.toml decide --corner $(DECIDE_WORST) --samples 30

clean:
	rm -rf build
