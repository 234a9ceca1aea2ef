# pace-tally: build and test targets.
#   make / make rtl   compile the controller for ngspice d_cosim (Icarus)
#   make test         run the Python tests (measurement code, controller bench)

IVERILOG ?= iverilog
PYTHON   ?= python3

RTL_SRC := rtl/pt_ctrl_cosim.sv rtl/pt_ctrl.sv

.PHONY: all rtl test clean

all: rtl

rtl: build/rtl/pt_ctrl_cosim.vvp

build/rtl/pt_ctrl_cosim.vvp: $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s pt_ctrl_cosim -o $@ $(RTL_SRC)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/rtl
