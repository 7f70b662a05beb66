# idac8 build: xschem leaf netlists, the decoder for d_cosim, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := ota_fc vi_ref bias_casc cs_array sw_drv
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON   ?= python3

.PHONY: all build typical netlists cosim layout test pytest signoff clean
all: build typical

build: netlists cosim layout

# The whole circuit at the typical corner: full scale, code error and the stack margins.
typical: build
	signoff sim signoff/idac8.toml function --corner tt_27C_1v80

netlists: $(NETLISTS)

# One xschem at a time: parallel starts can exit 1 with no netlist.
.NOTPARALLEL: netlists
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# DECODER FOR D_COSIM
cosim: build/rtl/idac8_dec.vvp

build/rtl/idac8_dec.vvp: rtl/idac8_dec.sv rtl/idac8_dec_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# LAYOUT OF THE CORE
# Always rerun: the script takes seconds and prints the VSSA drop that no extraction checks.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@mkdir -p build/gds
	@rm -f build/gds/cs_array.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cs_array.tcl > build/gds/cs_array.log 2>&1 \
	  || { cat build/gds/cs_array.log; rm -f build/gds/cs_array.gds; exit 1; }
	@grep -E '^(placement:|vssa_drop_mv =|cs_array:)' build/gds/cs_array.log
	@test -s build/gds/cs_array.gds

# TESTS AND SIGN-OFF
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/cs_array.toml
	signoff run signoff/idac8.toml

clean:
	rm -rf build
