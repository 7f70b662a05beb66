# idac8 build: xschem leaf netlists, the decoder for d_cosim, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := ota_fc ota_bias vi_ref bias_casc cs_array sw_drv
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON   ?= python3

.PHONY: all build typical netlists cosim layout test pytest signoff clean crossings slowramps ripple_sweep
.PHONY: sheets-equal datasheet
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

# LEAF SHEETS AGAINST A REVISION
# Netlists the leaves of REF and of the work tree, one xschem at a time, and compares them device for device.
# A sheet whose labels short two nets fails here even when the netlists agree.
REF        ?= main
SHEETS_DIR := build/sheets_equal
XSCHEM_NET := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' --pipe
sheets-equal:
	@rm -rf $(SHEETS_DIR); mkdir -p $(SHEETS_DIR)/ref $(SHEETS_DIR)/work $(HOME)/.xschem
	@for cell in $(CELLS); do \
	  git show $(REF):cells/$$cell.sch > $(SHEETS_DIR)/ref/$$cell.sch || exit 1; \
	  cp cells/$$cell.sch $(SHEETS_DIR)/work/$$cell.sch; \
	  for side in ref work; do \
	    $(XSCHEM_NET) -o $(SHEETS_DIR)/$$side -N $$cell.spice $(SHEETS_DIR)/$$side/$$cell.sch \
	      < /dev/null > $(SHEETS_DIR)/$$side/$$cell.log 2>&1 \
	      || { cat $(SHEETS_DIR)/$$side/$$cell.log; echo "xschem failed on $$side/$$cell.sch"; exit 1; }; \
	    if grep -i -E 'short|error' $(SHEETS_DIR)/$$side/$$cell.log; then echo "in $$side/$$cell.sch"; exit 1; fi; \
	  done; \
	done
	$(PYTHON) tools/netlist_norm.py $(SHEETS_DIR)/ref $(SHEETS_DIR)/work $(CELLS)

# DECODER FOR D_COSIM
cosim: build/rtl/idac8_dec.vvp

build/rtl/idac8_dec.vvp: rtl/idac8_dec.sv rtl/idac8_dec_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# LAYOUT OF THE DRAWN LEAVES
# One Magic script a drawn leaf, layout/CELL.tcl, writing build/gds/CELL.gds. Always rerun: each script takes
# seconds and prints figures that no extraction checks (its lines "NAME = value" and "CELL: ...").
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := cs_array sw_drv bias_casc vi_ref ota_fc ota_bias
layout:
	@mkdir -p build/gds
	@for cell in $(DRAWN); do \
	  rm -f build/gds/$$cell.gds; \
	  echo "magic layout/$$cell.tcl"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl > build/gds/$$cell.log 2>&1 \
	    || { cat build/gds/$$cell.log; rm -f build/gds/$$cell.gds; exit 1; }; \
	  grep -E "^(placement:|[a-z_0-9]+ = |$$cell:)" build/gds/$$cell.log; \
	  test -s build/gds/$$cell.gds || { echo "no build/gds/$$cell.gds"; exit 1; }; \
	done

# TESTS AND SIGN-OFF
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration's sign-off side by side, since none reads another's results; each log is printed
# whole once all have ended, and any that failed fails the target. The checks after them stand in for the
# extracted_label row of signoff/pending (each minimum capacitor count sits well under its extraction's
# own: 536, 92 and 103; vi_ref 264, ota_fc 215, ota_bias 171).
CONFIGS := idac8 cs_array sw_drv bias_casc vi_ref ota_fc ota_bias
signoff: build
	@mkdir -p build/logs
	@pids=; for config in $(CONFIGS); do \
	  echo "signoff run signoff/$$config.toml > build/logs/signoff_$$config.log"; \
	  signoff run signoff/$$config.toml > build/logs/signoff_$$config.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run signoff/$$config.toml"; cat build/logs/signoff_$$config.log; done; \
	exit $$status
	$(PYTHON) benches/check_extracted.py build/signoff/idac8 cs_array
	$(PYTHON) benches/check_extracted.py build/signoff/idac8 sw_drv 50
	$(PYTHON) benches/check_extracted.py build/signoff/idac8 bias_casc 50
	$(PYTHON) benches/check_extracted.py build/signoff/idac8 vi_ref 100
	$(PYTHON) benches/check_extracted.py build/signoff/idac8 ota_fc 100
	$(PYTHON) benches/check_extracted.py build/signoff/idac8 ota_bias 100

# DECODER BENCHES AND FLOW
# Icarus, as in the whole-circuit runs: four-state, so an unknown output is a mismatch, not a silent 0.
.PHONY: logic_tb logic_reset flow flow_png
LOGIC_RTL   ?= rtl/idac8_dec.sv
LOGIC_BUILD ?= build/logic

# Compiled on every call, which takes well under a second, so a patched copy of the RTL is never stale. A
# run that stops before its last line fails, whatever vvp returns.
logic_tb:
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $(LOGIC_BUILD)/idac8_dec_tb.vvp $(LOGIC_RTL) rtl/tb/idac8_dec_tb.sv
	vvp -n $(LOGIC_BUILD)/idac8_dec_tb.vvp > $(LOGIC_BUILD)/logic_tb.log; status=$$?; \
	  cat $(LOGIC_BUILD)/logic_tb.log; [ $$status = 0 ] && grep -q '^logic_tb: done' $(LOGIC_BUILD)/logic_tb.log

logic_reset:
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $(LOGIC_BUILD)/idac8_dec_reset_tb.vvp $(LOGIC_RTL) rtl/tb/idac8_dec_reset_tb.sv
	vvp -n $(LOGIC_BUILD)/idac8_dec_reset_tb.vvp > $(LOGIC_BUILD)/logic_reset.log; status=$$?; \
	  cat $(LOGIC_BUILD)/logic_reset.log; [ $$status = 0 ] && grep -q '^logic_reset: done' $(LOGIC_BUILD)/logic_reset.log

# The stock OpenROAD flow in build/flow, timing at each corner, and the routed netlist in both benches.
flow:
	flow/run.sh

# doc/idac8_dec_routed.png: the flow's own picture of the routed block, halved, in 64 colours. Outside CI.
FLOW_PICTURE := build/flow/reports/sky130hd/idac8_dec/base/final_routing.webp.png
flow_png:
	@test -s $(FLOW_PICTURE) || { echo "no $(FLOW_PICTURE): run make flow first"; exit 1; }
	$(PYTHON) -c "import sys; from PIL import Image; image = Image.open(sys.argv[1]); \
	  image.convert('RGB').resize((image.width // 2, image.height // 2), Image.LANCZOS).quantize(64).save(sys.argv[2], optimize=True)" \
	  $(FLOW_PICTURE) doc/idac8_dec_routed.png

# CROSSINGS, OUTSIDE CI
# Each block's shortest bench at the six crossings of benches/crossings.toml. Every run has its own small
# configuration (and so its own run folder, build/signoff/x-BENCH-CORNER.sim.BENCH); CROSS_JOBS run at once.
CROSS_CORNERS ?= xa_ss_n40C_1v62_reslow xb_ff_125C_1v62_reslow xc_ss_125C_1v62_reshigh \
                 xf_ss_125C_1v62_reslow xt_tt_27C_1v80_reshigh xt_tt_27C_1v80_reslow
CROSS_BENCHES ?= loop vref unit_mc function startup_vref powercycle bias_order compliance ripple powerdown
CROSS_JOBS    ?= 2
# Mismatch samples a crossing: unit_mc seeds, and the model's (signoff sim takes no samples, or 2 or more).
CROSS_SAMPLES ?= 5
CROSS_MODEL_SAMPLES ?= 2
CROSS_LOGS    := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),build/crossings/$(b)__$(c).log))

crossings: build
	rm -rf build/crossings; mkdir -p build/crossings
	git describe --always --abbrev=12 --dirty > build/crossings/commit
	$(MAKE) -k -j$(CROSS_JOBS) $(CROSS_LOGS); \
	$(PYTHON) benches/crossings_table.py build/crossings

# A run's log is written even when it fails; its exit code goes to the .rc beside it and the table reports it.
build/crossings/%.log:
	@mkdir -p build/crossings/config
	@bench=$(word 1,$(subst __, ,$*)); corner=$(word 2,$(subst __, ,$*)); \
	config=build/crossings/config/x-$$bench-$$corner.toml; \
	printf 'include = "benches/crossings.toml"\nname = "x-%s-%s"\n' $$bench $$corner > $$config; \
	samples=; [ $$bench = unit_mc ] && samples="--samples $(CROSS_SAMPLES)"; \
	[ $$bench = model ] && samples="--samples $(CROSS_MODEL_SAMPLES)"; \
	echo "signoff sim $$config $$bench --corner $$corner $$samples"; \
	signoff sim $$config $$bench --corner $$corner $$samples > $@ 2>&1; echo $$? > build/crossings/$*.rc

# SUPPLY RIPPLE SWEEP, OUTSIDE CI
# The transient ripple bench at six frequencies beside the psr bench's .ac curve, at three corners; each run
# has its own folder under build/ripple_sweep, RIPPLE_JOBS run at once, and the table lands in table.txt.
RIPPLE_CORNERS     ?= tt_27C_1v80 ss_n40C_1v62 ff_125C_1v98
RIPPLE_FREQUENCIES ?= 3e5 1e6 3e6 5e6 1e7 2e7
RIPPLE_JOBS        ?= 2
RIPPLE_LOGS := $(foreach c,$(RIPPLE_CORNERS),build/ripple_sweep/psr__$(c).log \
                 $(foreach f,$(RIPPLE_FREQUENCIES),build/ripple_sweep/ripple_$(f)__$(c).log))

ripple_sweep: build
	rm -rf build/ripple_sweep; mkdir -p build/ripple_sweep
	git describe --always --abbrev=12 --dirty > build/ripple_sweep/commit
	$(MAKE) -k -j$(RIPPLE_JOBS) $(RIPPLE_LOGS); \
	$(PYTHON) benches/ripple_sweep_table.py build/ripple_sweep > build/ripple_sweep/table.txt; status=$$?; \
	cat build/ripple_sweep/table.txt; exit $$status

build/ripple_sweep/psr__%.log:
	signoff sim signoff/idac8.toml psr --corner $* -j 1 --out build/ripple_sweep/psr__$* > $@ 2>&1

build/ripple_sweep/ripple_%.log:
	@frequency=$(word 1,$(subst __, ,$*)); corner=$(word 2,$(subst __, ,$*)); \
	echo "signoff sim benches/ripple_sweep.toml ripple_sweep --corner $$corner --at fripple=$$frequency"; \
	signoff sim benches/ripple_sweep.toml ripple_sweep --corner $$corner --at fripple=$$frequency -j 1 \
	  --out build/ripple_sweep/ripple_$* > $@ 2>&1

# SLOW SUPPLY RAMPS AND BROWN-OUT, OUTSIDE CI
# Reference, bias and array with the clock held; 10 us, 100 us and 1 ms ramps and a dip to 0.6 V, at typical
# and at the cold slow crossing. Logs and the table go to build/slowramps.
SLOW_CORNERS ?= tt_27C_1v80 xa_ss_n40C_1v62_reslow
slowramps: build
	rm -rf build/slowramps; mkdir -p build/slowramps; status=0; \
	for corner in $(SLOW_CORNERS); do \
	  for tramp in 1e-5 1e-4 1e-3; do \
	    signoff sim benches/crossings.toml slowramp --corner $$corner --at tramp=$$tramp \
	      > build/slowramps/slowramp_$${tramp}__$$corner.log 2>&1 || status=1; \
	  done; \
	  signoff sim benches/crossings.toml brownout --corner $$corner > build/slowramps/brownout__$$corner.log 2>&1 || status=1; \
	done; \
	grep -h ': t_settle_us' build/slowramps/*.log | tee build/slowramps/table.txt; exit $$status

# MODEL: GRADIENT TABLE FOR THE DATASHEET
# Worst INL and DNL from threshold gradients, drawn placement against a row-by-row one.
.PHONY: gradient
gradient:
	@mkdir -p build/model
	$(PYTHON) -m model.gradient build/model/gradient.md

clean:
	rm -rf build

# DATASHEET
# doc/datasheet.md and its plots from a sign-off run folder, by default the last one here.
SIGNOFF_RUN ?= build/signoff/idac8
datasheet: gradient
	$(PYTHON) doc/datasheet.py --run $(SIGNOFF_RUN)
