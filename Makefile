# pace-tally: build, main job and tests.
#   make / make rtl   compile the controller for ngspice d_cosim (Icarus)
#   make channel      the whole channel at typical, with its plot
#   make test         Python tests, then `signoff run` on each configuration in
#                     signoff/, then the pending list

IVERILOG ?= iverilog
PYTHON   ?= python3
JOBS     ?= 8

RTL_SRC := rtl/pt_ctrl_cosim.sv rtl/pt_ctrl.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl channel test pytest signoff clean

all: rtl

rtl: build/rtl/pt_ctrl_cosim.vvp

build/rtl/pt_ctrl_cosim.vvp: $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s pt_ctrl_cosim -o $@ $(RTL_SRC)

# Main job: the channel bench at typical (two calibrations, frames with and
# without charge), its figures, and docs/plots/channel_tt.png.
channel: rtl
	signoff sim signoff/pace_tally.toml channel --corner tt --out build/channel
	$(PYTHON) scripts/plot_channel.py build/channel/spec/channel/tt docs/plots/channel_tt.png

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

clean:
	rm -rf build
