# pace-tally: build, main job and tests.
#   make / make rtl   compile the controller for ngspice d_cosim (Icarus)
#   make channel      the whole channel at typical, with its plot
#   make layout       the drawn discriminator core, build/gds/pt_disc.gds
#   make layout-plot  its picture, doc/plots/pt_disc_layout.png
#   make extract      its extracted netlist, fingers merged
#   make test         Python tests, then `signoff run` on each configuration in
#                     signoff/, then the pending list
#   make trim-curve   trip point at every trim code, doc/trim_curve.md
#   make crossings    shortest benches at the crossings, doc/crossings.md

IVERILOG ?= iverilog
PYTHON   ?= python3
JOBS     ?= 8
KLAYOUT  ?= klayout

RTL_SRC := rtl/pt_ctrl_cosim.sv rtl/pt_ctrl.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl channel test pytest signoff clean trim-curve crossings

all: rtl

rtl: build/rtl/pt_ctrl_cosim.vvp

build/rtl/pt_ctrl_cosim.vvp: $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s pt_ctrl_cosim -o $@ $(RTL_SRC)

# Main job: the channel bench at typical (two calibrations, frames with and
# without charge), its figures, and doc/plots/channel_tt.png.
channel: rtl
	signoff sim signoff/pace_tally.toml channel --corner tt --out build/channel
	$(PYTHON) scripts/plot_channel.py build/channel/spec/channel/tt doc/plots/channel_tt.png

# Drawn discriminator core: the kit's PCells load through KLAYOUT_PATH.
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

# Extracted core: Magic's netlist from signoff, fingers merged for simulation.
.PHONY: extract
extract: build/extracted/pt_disc_merged.spice

build/extracted/pt_disc_merged.spice: build/gds/pt_disc.gds layout/merge_fingers.py $(wildcard cells/pt_disc*.spice)
	signoff extract signoff/pt_disc.toml pt_disc
	$(PYTHON) layout/merge_fingers.py build/extracted/pt_disc.spice $@

# signoff/pt_disc.toml judges the drawn core.
signoff: extract

pytest: rtl
	$(PYTHON) -m pytest -q tests

# Each configuration whole; the verdict is the last line of each run. A FAIL or
# ERROR stops make; SIGNOFF OPEN means every miss is in signoff/pending.
signoff: rtl
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c -j $(JOBS) || exit 1; \
	done

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# Records outside CI, written into doc/ (misses included).
trim-curve: rtl extract
	signoff sim signoff/pace_tally.toml trim_curve --corner tt,slow,fast -j 3 --out build/trim_curve
	$(PYTHON) scripts/trim_curve.py build/trim_curve/spec/trim_curve doc/trim_curve.md doc/plots/trim_curve.png

crossings: rtl
	signoff sim scripts/crossings.toml pulse csa_loop shaper_loop vcal_loop vgf_loop decision trim offset \
	  -j $(JOBS) --out build/crossings
	$(PYTHON) scripts/crossings.py scripts/crossings.toml build/crossings/spec/values.csv doc/crossings.md

clean:
	rm -rf build
