PDK_ROOT ?= /opt/pdk
YOSYS ?= yosys
PYTHON ?= python3
PYTHON_EXE ?= python3

HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL := build/ctrl

.PHONY: all ctrl layout picture test records clean
.DELETE_ON_ERROR:

all: ctrl layout

ctrl: $(CTRL)/dilas_ctrl.spice

$(CTRL)/dilas_ctrl.json: rtl/dilas_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p $(CTRL)
	PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l $(CTRL)/yosys.log -c scripts/synth_ctrl.tcl

$(CTRL)/dilas_ctrl.spice: $(CTRL)/dilas_ctrl.json scripts/yosys_to_spice.py
	$(PYTHON) scripts/yosys_to_spice.py $< $@ --top dilas_ctrl --power VIN --ground VSS \
		--kit $(HD)/spice/sky130_fd_sc_hd.spice

layout: build/layout/dilas_core.gds

build/layout/dilas_core.gds: layout/dilas_core.py
	$(PYTHON_EXE) layout/dilas_core.py $@

# layout picture for the documents, not part of all
picture: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/dilas_core.gds doc/dilas_core.png

test:
	$(PYTHON) -m pytest -q tests

# runs kept in doc/records.rst, too long or too many for CI
SIM := signoff sim signoff/dilas.toml
RECORDS := build/records

records: ctrl
	$(SIM) loop --corner tt --at iload=10u --at vdd=1.98 --at t_from=22u --at t_to=32u --out $(RECORDS)/loop_double
	$(SIM) startup --corner tt --at iload=10u --at vdd=1.98 --out $(RECORDS)/startup_10u
	$(SIM) comp_offset --corner ss_cold --samples 0 --out $(RECORDS)/comp_offset_ss_cold
	$(SIM) force_exit --corner tt --out $(RECORDS)/force_exit

clean:
	rm -rf build/ctrl build/layout
