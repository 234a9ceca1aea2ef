# ==========================================================================
# Makefile   build, main job, tests and records of pace-tally
# ==========================================================================

IVERILOG ?= iverilog
PYTHON   ?= python3
JOBS     ?= 8
KLAYOUT  ?= klayout

RTL_SRC := rtl/pt_ctrl_cosim.sv rtl/pt_ctrl.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl channel test pytest rules signoff clean trim-curve crossings compare-extracted

all: rtl

rtl: build/rtl/pt_ctrl_cosim.vvp

build/rtl/pt_ctrl_cosim.vvp: $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s pt_ctrl_cosim -o $@ $(RTL_SRC)

# main job: whole channel at typical, with its plot
channel: rtl extract
	signoff sim signoff/pace_tally.toml channel --corner tt --out build/channel
	$(PYTHON) scripts/plot_channel.py build/channel/spec/channel/tt doc/plots/channel_tt.png

# drawn discriminator core
# The kit's PCells load only through KLAYOUT_PATH.
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-plot

layout: build/gds/pt_disc.gds

build/gds/pt_disc.gds: layout/pt_disc.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/pt_disc.py

layout-plot: doc/plots/pt_disc_layout.png

doc/plots/pt_disc_layout.png: build/gds/pt_disc.gds layout/plot_layout.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/plot_layout.py

# extracted core, fingers merged
# -D merged= empties the extracted key for this one command: signoff reads
# that file before it extracts, and it is made from the extraction.
.PHONY: extract
extract: build/extracted/pt_disc_merged.spice

build/extracted/pt_disc_merged.spice: build/gds/pt_disc.gds layout/merge_fingers.py $(wildcard cells/pt_disc*.spice)
	signoff extract signoff/pt_disc.toml pt_disc -D merged=
	$(PYTHON) layout/merge_fingers.py build/extracted/pt_disc.spice $@

pytest: rtl
	$(PYTHON) -m pytest -q tests

# every configuration whole
# A FAIL or ERROR fails make; SIGNOFF OPEN means every miss is in
# signoff/pending. The small configurations run beside the main one, which
# holds CI's longest runs.
MAIN_CONFIG   := signoff/pace_tally.toml
SMALL_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: rtl extract
	@mkdir -p build/logs
	@for c in $(SMALL_CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  ( signoff run $$c -j 2 > build/logs/$$n.log 2>&1; echo $$? > build/logs/$$n.rc ) & \
	done; \
	echo "== signoff run $(MAIN_CONFIG)"; \
	signoff run $(MAIN_CONFIG) -j $(JOBS); status=$$?; \
	wait; \
	for c in $(SMALL_CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/logs/$$n.log; \
	  [ "$$(cat build/logs/$$n.rc)" = 0 ] || status=1; \
	done; \
	exit $$status

# own rule counts on the drawn core (LU.b, wide-metal space); the sign-off
# judges them in rows lu_b and wide_metal_space
rules: layout
	$(PYTHON) layout/rules.py build/gds/pt_disc.gds pt_disc

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# records outside CI, written into doc/
SIGNOFF_SPEC ?= build/signoff/pace_tally/spec
# trim-curve reads the trim_curve runs of the last whole make test (pt_disc extracted)
trim-curve:
	$(PYTHON) scripts/trim_curve.py $(SIGNOFF_SPEC)/trim_curve doc/trim_curve.md doc/plots/trim_curve.png

# channel model against the transistors, 0.25 to 10 fC
.PHONY: model-linearity
model-linearity: extract
	signoff sim signoff/pace_tally.toml linearity --corner tt,slow,fast -j 3 --out build/model_linearity
	$(PYTHON) scripts/linearity.py build/model_linearity/spec/linearity doc/model_linearity.md doc/plots/model_linearity.png

crossings: rtl
	signoff sim scripts/crossings.toml pulse csa_loop shaper_loop vcal_loop vgf_loop decision trim offset \
	  -j $(JOBS) --out build/crossings
	$(PYTHON) scripts/crossings.py scripts/crossings.toml build/crossings/spec/values.csv doc/crossings.md

# schematic against extracted, after a whole make test
compare-extracted: rtl extract
	signoff sim signoff/pace_tally.toml offset decision memory trim trim_curve --schematic -j $(JOBS) --out build/compare_schematic
	signoff sim signoff/crossings.toml trim trim_curve --schematic -j 2 --out build/compare_crossings
	$(PYTHON) scripts/compare_extracted.py doc/extracted_table.md \
	  build/compare_schematic build/signoff/pace_tally build/compare_crossings build/signoff/crossings

# datasheet runs, tables and plots, after a whole make test
# NOISE_SPEC may name another run of the noise bench at tt and fast.
.PHONY: datasheet
NOISE_SPEC   ?= $(SIGNOFF_SPEC)

datasheet: extract
	signoff sim signoff/pace_tally.toml threshold --corner tt,slow,fast -j 2 --out build/threshold
	signoff sim signoff/pace_tally.toml decision_curve --corner slow,tt -j 2 --out build/decision_curve
	$(PYTHON) scripts/threshold_range.py build/threshold/spec/threshold $(SIGNOFF_SPEC) doc/datasheet.md
	$(PYTHON) scripts/noise_parts.py $(NOISE_SPEC) doc/datasheet.md
	$(PYTHON) scripts/area_estimate.py build/signoff doc/datasheet.md
	$(PYTHON) scripts/datasheet_plots.py $(SIGNOFF_SPEC) build/decision_curve/spec/decision_curve doc/plots
	$(MAKE) results

# preamplifier output capacitance at slow, on the extracted core
.PHONY: preamp-budget
preamp-budget: extract
	signoff sim signoff/pace_tally.toml memory --corner slow --out build/preamp_budget
	$(PYTHON) scripts/preamp_budget.py build/preamp_budget/spec/memory/slow build/extracted/pt_disc_merged.spice doc/preamp_budget.md

# results tables of README.md and doc/datasheet.md from the last whole run
.PHONY: results
results:
	$(PYTHON) scripts/results_table.py range doc/datasheet.md
	$(PYTHON) scripts/results_table.py corners README.md

clean:
	rm -rf build

# threshold spread of both modes over 20 draws at every corner (CI runs
# mode 0 at tt only), after a whole make test for the gain of each corner
.PHONY: spread-record
spread-record: extract
	signoff sim signoff/pace_tally.toml spread --corner tt,slow,fast -j $(JOBS) --out build/spread
	$(PYTHON) scripts/spread_record.py build/spread/spec/spread $(SIGNOFF_SPEC)/values.csv \
	  doc/threshold_spread.md doc/datasheet.md doc/plots/threshold_spread.png

# model records outside CI, after a whole make test: the sigma of the drawn
# offsets comes from its offset bench, the parameters from the model bench
MODEL_PARAMS := $(foreach c,tt slow fast,$(c)=build/model_records/spec/model/$(c)/model_params.txt)

.PHONY: model-records
model-records: extract
	signoff sim signoff/pace_tally.toml model --corner tt,slow,fast -j 3 --out build/model_records
	$(PYTHON) scripts/model_offset.py build/signoff/pace_tally/spec/values.csv \
	  doc/model_offset.md doc/plots/model_offset.png $(MODEL_PARAMS)
	$(PYTHON) scripts/model_calibration.py doc/model_calibration.md doc/plots/model_calibration.png $(MODEL_PARAMS)

# threshold spread of the model in both modes, after make spread-record:
# the sigmas of the drawn levels come from its 20 draws, the discriminator's
# from the offset rows of the last whole run
.PHONY: model-spread
model-spread: extract
	signoff sim signoff/pace_tally.toml model --corner tt,slow,fast -j 3 --out build/model_records
	$(PYTHON) scripts/model_spread.py build/spread/spec/spread $(SIGNOFF_SPEC)/values.csv \
	  doc/model_spread.md doc/plots/model_spread.png $(MODEL_PARAMS)
