RTL = rtl/sopab_tap.sv
# an interpreter with the klayout module
PYTHON_EXE ?= python3
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl synth stimulus unit rules layout picture results plots signoff test crossings

# the whole channel at typical
all: rtl layout
	signoff sim signoff/sopab.toml channels --corner tt

rtl: build/sopab_tap.vvp

build/sopab_tap.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

# fails on a latch or a logic loop
synth: $(RTL)
	yosys -q -p "read_slang $(RTL); synth -top sopab_tap; check -assert; select -assert-none t:\$$_DLATCH* t:\$$_SR_* t:\$$dlatch* t:\$$sr; tee -o /dev/stdout stat"

stimulus:
	python3 benches/stimulus.py

unit:
	$(PYTHON_EXE) -m unittest discover -s tests -v

# LU.b and the wide-metal spacing rules on the drawn core
rules: layout
	$(PYTHON_EXE) layout/rules.py build/gds/sopab_core.gds

# the drawn core, from its klayout.db script
layout: build/gds/sopab_core.gds

build/gds/sopab_core.gds: layout/sopab_core.py
	$(PYTHON_EXE) layout/sopab_core.py $@

picture: doc/sopab_core.png

doc/sopab_core.png: build/gds/sopab_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ 900

# the README's results table, from the last signoff run of each configuration
results:
	python3 doc/results.py

# the datasheet's curves at the CI corners, from their benches; Debian's matplotlib under /usr/bin/python3
PLOTS = build/plots
# signoff sim exits non-zero on a missed row (psrr_worst is pending), so the runs go on, and doc/plots.py fails on
# any data file that a run did not write
plots: rtl layout
	dpkg -s python3-matplotlib >/dev/null 2>&1 || apt-get install -y -q python3-matplotlib
	rm -rf $(PLOTS)
	-signoff sim signoff/sopab.toml settle --corner tt,ss_cold,ff_hot --out $(PLOTS)/settle
	-signoff sim signoff/sopab.toml loopgain --corner tt --out $(PLOTS)/loopgain
	-signoff sim signoff/sopab.toml psrr --corner tt,ss_cold,ff_hot --out $(PLOTS)/psrr
	-signoff sim signoff/sopab.toml model --corner tt --out $(PLOTS)/model
	/usr/bin/python3 doc/plots.py $(PLOTS) doc

signoff: rtl layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: synth unit rules signoff

# block benches at the crossing corners, once outside CI; figures go to doc/crossings.rst
CROSSING_BENCHES = vlok shifter bias switch padnet channels settle loopgain psrr feedthrough leakage op forcepath forceoff forceiso
CROSSING_CORNERS = ss_cold_hv,ff_hot_lv,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_bcs,ff_hot_wcs

# a missed row is recorded, not fatal; a bench that cannot run stops the target
crossings: rtl layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSING_CORNERS) > build/crossings/$$bench.log 2>&1; \
	  grep -E "^(row|$$bench) " build/crossings/$$bench.log || exit 1; \
	done

# THE REGISTER THROUGH THE STOCK OPENROAD FLOW
FLOW_GDS = build/flow/results/ihp-sg13g2/sopab_tap/base/6_final.gds

.PHONY: flow flow-picture

flow:
	flow/run.sh build/flow

$(FLOW_GDS): $(RTL) flow/run.sh $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)
	flow/run.sh build/flow

flow-picture: doc/sopab_tap.png

doc/sopab_tap.png: $(FLOW_GDS) layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ 600

# LOGIC BENCHES
# Both compile from the project root and run in the bench's folder. The logic bench runs the register inside
# the macro's real-number wrapper, whose files SOPAB_MODEL names.
SOPAB_MODEL ?= model/sopab.sv model/sopab_model.sv
LOGIC_DIR ?= $(or $(SIGNOFF_DIR),build/logic)

.PHONY: logic reset

logic:
	@mkdir -p $(LOGIC_DIR)
	@iverilog -g2012 -o $(LOGIC_DIR)/logic.vvp tb/sopab_tap_tb.sv $(RTL) $(SOPAB_MODEL)
	@cd $(LOGIC_DIR) && vvp -n logic.vvp

reset:
	@mkdir -p $(LOGIC_DIR)
	@iverilog -g2012 -o $(LOGIC_DIR)/reset.vvp tb/sopab_tap_reset.sv $(RTL)
	@cd $(LOGIC_DIR) && vvp -n reset.vvp

# the model bench at typical with 5, 20 and 50 pF at the pad, outside CI; figures go to doc/model.rst
.PHONY: model-loads model-speed
model-loads: rtl layout
	signoff sim -j 2 signoff/sopab.toml model --corner tt --at cload=5p,20p,50p

# CPU time of the real-number wrapper idle, powered down and with channel changes, outside CI; figures go to
# doc/model.rst
model-speed:
	python3 benches/model_speed.py
