# idac8 build: xschem leaf netlists, the decoder for d_cosim, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := ota_fc ota_bias vi_ref bias_casc cs_array sw_drv
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON   ?= python3

.PHONY: all netlists cosim test pytest signoff clean
all: netlists cosim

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

# TESTS AND SIGN-OFF
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/idac8.toml

clean:
	rm -rf build
