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
COSIM_COLUMNS := build/cosim/seq_columns_cosim.vvp
CORE_GDS := build/gds/core.gds
EXTRACTED := build/extracted/core_merged.spice
ROW_RUN := build/signoff/melcor.sim.column/spec/column/tt

.PHONY: all cosim layout extracted layout-plot test pytest signoff sim plot datasheet decide-corners decide-seeds banding-corners ramp-3v0 ratio-column decide-column equivalence equivalence-runs crossings crossings-runs clean

# ---- main job: the whole column at tt, its figures and a row plot ----
all: cosim layout extracted
	$(SIGNOFF) sim signoff/melcor.toml column --corner tt
	$(MAKE) plot

# the main job's own picture stays in build/: the datasheet's column_row.png comes from the run that
# make datasheet names
plot:
	mkdir -p build/plots
	$(PYTHON) -m melcor.plot_row $(ROW_RUN)/rows.txt build/plots/column_row.png \
	  --title "column bench, tt, extracted core (make): 30 mV row, gain 8"

# ---- sequencer in d_cosim ----
cosim: $(COSIM) $(COSIM_COLUMNS)

$(COSIM): rtl/seq.sv rtl/seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(COSIM_COLUMNS): rtl/seq.sv rtl/seq_columns_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# ---- drawn core: GDS from the klayout.db script, and its picture ----
layout: $(CORE_GDS)

$(CORE_GDS): layout/core.py
	$(KLAYOUT_PYTHON) layout/core.py $@

# Magic's netlist of the core (signoff extract, on signoff/core.toml, which signs off on it as it
# stands) with each device's fingers joined, for the column benches of signoff/melcor.toml
extracted: $(EXTRACTED)

$(EXTRACTED): $(CORE_GDS) melcor/merge.py
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) -m melcor.merge build/extracted/core.spice $@

layout-plot: $(CORE_GDS)
	$(KLAYOUT_PYTHON) layout/core.py $(CORE_GDS) --png docs/plots/core_layout.png

# ---- datasheet: rows table and curves from one signoff run ----
# RUN is a run folder of signoff/melcor.toml (spec/ and spice/ below it) and NAME that run in words,
# for example make datasheet RUN=build/signoff/melcor NAME="clean-clone CI run of COMMIT, DATE".
# The settle bench keeps no waveform, so its tt deck from RUN is rerun once with OUT, COL, VREF and
# the reference current written (about 10 CPU-s).
RUN ?= build/signoff/melcor
SHEET_SETTLE := build/datasheet/settle
SHEET_DATE ?= $(shell date -u +%Y-%m-%d)

datasheet: cosim layout
	@test -n "$(NAME)" || { echo "make datasheet: NAME, the run in words, is not set"; exit 1; }
	$(PYTHON) -m melcor.results_table $(RUN)/spec/table.md --run "$(NAME)" --datasheet docs/datasheet.md
	rm -rf $(SHEET_SETTLE)
	mkdir -p $(SHEET_SETTLE)
	cp $(RUN)/spec/settle/tt/run.sp $(RUN)/spec/settle/tt/cells.spice $(RUN)/spice/.spiceinit $(SHEET_SETTLE)/
	sed -i -e 's#sim_args=\["[^"]*"\]#sim_args=["$(abspath $(COSIM))"]#' \
	  -e 's#^tran 10n 20.4u 0 20n$$#&\nset wr_singlescale\nset wr_vecnames\nwrdata settle.txt v(out) v(col) v(vref) i(vvref)#' \
	  $(SHEET_SETTLE)/run.sp
	grep -q '^wrdata settle.txt' $(SHEET_SETTLE)/run.sp
	cd $(SHEET_SETTLE) && PDK=ihp-sg13g2 /usr/bin/time -f "%U %S %e" -o time.txt ngspice -b run.sp > run.log 2>&1
	$(PYTHON) -m melcor.datasheet_plots $(RUN)/spec docs/plots --name "$(NAME)" \
	  --settle $(SHEET_SETTLE)/settle.txt \
	  --settle-name "settle deck at tt of $(NAME), rerun with its waveforms written (make datasheet, $(SHEET_DATE))" \
	  --routed $(RUN)/spec/flow/tt/orfs/reports/ihp-sg13g2/seq/base/final_routing.webp.png
	$(PYTHON) -m melcor.plot_row $(RUN)/spec/column/tt/rows.txt docs/plots/column_row.png \
	  --title "column bench at tt, extracted core, $(NAME): 30 mV row, gain 8"
	$(KLAYOUT_PYTHON) layout/core.py $(CORE_GDS) --png docs/plots/core_layout.png

# ---- what CI runs ----
test: cosim pytest signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout extracted
	@for config in $(CONFIGS); do \
	  echo "---- signoff run $$config ----"; \
	  $(SIGNOFF) run $$config; status=$$?; \
	  echo "---- seconds per bench run, $$config ----"; \
	  $(PYTHON) -m melcor.runtime build/signoff/$$(basename $$config .toml)/spec || exit 1; \
	  [ $$status -eq 0 ] || exit 1; \
	done

# ---- one bench at one corner ----
sim: cosim layout extracted
	$(SIGNOFF) sim signoff/melcor.toml $(BENCH) --corner $(CORNER)

# ---- the range decision outside CI, on the core's short bench: every corner nominal, then 30 seeds at
# the worst (sf_cold on the core: -5.47 mV, make decide-corners, 2026-12-24) ----
DECIDE_WORST ?= sf_cold
decide-corners: cosim layout extracted
	$(SIGNOFF) sim signoff/melcor.toml decide --corner tt,ss_cold,ss_hot,sf_cold,ff_hot --samples 0 -j 2

decide-seeds: cosim layout extracted
	$(SIGNOFF) sim signoff/melcor.toml decide --corner $(DECIDE_WORST) --samples 30 -j 2

# ---- banding at every corner, outside CI (CI runs the corner where it binds) ----
banding-corners: cosim layout extracted
	$(SIGNOFF) sim signoff/melcor.toml banding --corner tt,ss_cold,ss_hot,sf_cold,ff_hot --samples 0 -j 2

# ---- the ramp at VDDA 3.0 V at the corners whose rows run it at 3.3 or 3.6 V, outside CI ----
ramp-3v0: cosim layout extracted
	$(SIGNOFF) sim signoff/melcor.toml ramp --corner tt,sf_cold,ff_hot --at vdd=3.0 --samples 0 -j 2

# ---- the whole column's ratio and decision, outside CI ----
# CI's rows read the core's short benches; column/melcor_column.toml runs the whole column's decks
# under the names the locked rows read, so the rows judge them, with SAMPLES mismatch samples where a
# row has them (CORNER may list corners with commas).
SAMPLES ?= 0
COLUMN_CONFIG := column/melcor_column.toml

ratio-column: cosim layout extracted
	$(SIGNOFF) sim $(COLUMN_CONFIG) ratio --corner $(CORNER) --samples $(SAMPLES) -j 2

decide-column: cosim layout extracted
	$(SIGNOFF) sim $(COLUMN_CONFIG) decide --corner $(CORNER) --samples $(SAMPLES) -j 2

# ---- equivalence: short benches of the core against the whole column ----
# Each pair at tt and at the row's worst nominal corner (ratio: sf_cold; decide: ff_hot), --samples 0,
# at three settings: tight (reltol 1e-4, chgtol 1e-16: the comparison), ci (reltol 1e-3) and step
# (tight with half the deck's largest time step), which give each bench's numerical floor. decide runs
# eight bisection rows; the whole column's ratio runs at bench levels that give it about the short
# bench's 10 and 100 mV of column step. Each run is one `signoff sim` under /usr/bin/time (CPU
# seconds) in its own folder, two at once; melcor.equivalence writes the table.
EQ_DIR  := build/equivalence
EQ_DATE ?= $(shell date -u +%Y-%m-%d)
EQ_tight := -D reltol=1e-4 -D chgtol=1e-16
EQ_ci    :=
EQ_AT_ratio       := --at level1=0.0124 --at level2=0.135
EQ_AT_ratio_core  :=
EQ_AT_decide      := --at nbisect=8
EQ_AT_decide_core := --at nbisect=8
EQ_HALF_ratio       := 10n
EQ_HALF_ratio_core  := 25n
EQ_HALF_decide      := 10n
EQ_HALF_decide_core := 25n
eq_settings = $(if $(filter step,$(2)),$(EQ_tight) --at tmax=$(EQ_HALF_$(1)),$(EQ_$(2)))

# one run: $(1) bench of column/melcor_column.toml, $(2) setting, $(3) corner
define eqrun
$(EQ_DIR)/$(1).$(2).$(3).log:
	@mkdir -p $(EQ_DIR)
	/usr/bin/time -f "%U %S %e" -o $(EQ_DIR)/$(1).$(2).$(3).time \
	  $(SIGNOFF) sim $(COLUMN_CONFIG) $(1) --corner $(3) --samples 0 $(EQ_AT_$(1)) $(call eq_settings,$(1),$(2)) \
	  --out $(EQ_DIR)/$(1).$(2).$(3) > $$@.part 2>&1; echo "exit $$$$?" >> $$@.part
	mv $$@.part $$@
endef

EQ_RUNS :=
$(foreach b,ratio ratio_core,$(foreach s,tight ci step,$(foreach c,tt sf_cold,$(eval $(call eqrun,$(b),$(s),$(c)))$(eval EQ_RUNS += $(EQ_DIR)/$(b).$(s).$(c).log))))
$(foreach b,decide decide_core,$(foreach s,tight ci step,$(foreach c,tt ff_hot,$(eval $(call eqrun,$(b),$(s),$(c)))$(eval EQ_RUNS += $(EQ_DIR)/$(b).$(s).$(c).log))))

equivalence: cosim layout extracted
	rm -rf $(EQ_DIR)
	mkdir -p $(EQ_DIR)
	/usr/bin/time -f "%U %S %e" -o $(EQ_DIR)/all.time $(MAKE) -j 2 equivalence-runs
	$(PYTHON) -m melcor.equivalence $(EQ_DIR) $(EQ_DIR)/table.md --date $(EQ_DATE)

equivalence-runs: $(EQ_RUNS)

# ---- crossings: each block's shortest bench at the five crossings, once, outside CI ----
# The crossings are not corners of signoff/melcor.limits.toml: crossings/*.toml hold them and only
# run benches. Each bench and crossing is one `signoff sim` under /usr/bin/time (CPU seconds); one
# bench's five runs follow each other (they share its run folder), two runs at most at once.
XCORNERS := x_ss_cold_3v6 x_ff_hot_3v0 x_ss_hot_bcs x_ff_hot_wcs x_fs_cold
XBENCHES := decide ratio settle noise loop
XDIR     := build/crossings
XDATE    ?= $(shell date -u +%Y-%m-%d)

crossings: cosim layout extracted
	rm -rf $(XDIR)
	mkdir -p $(XDIR)
	/usr/bin/time -f "%U %S %e" -o $(XDIR)/all.time $(MAKE) -j 2 crossings-runs
	$(PYTHON) -m melcor.crossings $(XDIR) docs/crossings.md --date $(XDATE) \
	  --corners "$(XCORNERS)" --benches "$(XBENCHES) core_settle"

# one run: $(1) bench, $(2) crossing, $(3) configuration, $(4) the bench's run before it; the run's
# log is run.log of a deck bench or command.log of a command bench (loop)
XRUN = build/signoff/$(basename $(notdir $(3))).sim.$(1)/spec/$(1)/$(2)
define xrun
$(XDIR)/$(1).$(2).log: | $(4)
	/usr/bin/time -f "%U %S %e" -o $(XDIR)/$(1).$(2).time \
	  $(SIGNOFF) sim $(3) $(1) --corner $(2) --samples 0 > $$@.part 2>&1; echo "exit $$$$?" >> $$@.part
	-cp $(XRUN)/run.log $(XDIR)/$(1).$(2).run.log 2>/dev/null || cp $(XRUN)/command.log $(XDIR)/$(1).$(2).run.log
	mv $$@.part $$@
endef

# each bench's five runs in a chain: run i waits for run i-1
XINDEX := 1 2 3 4 5
XAFTER := - $(XCORNERS)
xprev = $(if $(filter 1,$(2)),,$(XDIR)/$(1).$(word $(2),$(XAFTER)).log)
$(foreach b,$(XBENCHES),$(foreach i,$(XINDEX),$(eval $(call xrun,$(b),$(word $(i),$(XCORNERS)),crossings/melcor_crossings.toml,$(call xprev,$(b),$(i))))))
$(foreach i,$(XINDEX),$(eval $(call xrun,core_settle,$(word $(i),$(XCORNERS)),crossings/core_crossings.toml,$(call xprev,core_settle,$(i)))))

crossings-runs: $(foreach b,$(XBENCHES) core_settle,$(foreach c,$(XCORNERS),$(XDIR)/$(b).$(c).log))

clean:
	rm -rf build
