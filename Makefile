# =============================================================================
# Makefile              HODEC build, netlists and checks
# =============================================================================
SHELL      := /bin/bash
PYTHON     ?= python3
PYTHON_EXE ?= python3
XSCHEMRC    = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC     = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS    = $(CELLS:%=build/xschem/%.spice)
RTL         = rtl/hodec_ctrl.sv
MODEL       = model/hodec_model.sv
COSIM       = build/rtl/hodec_cosim.vvp
TESTBENCH   = build/rtl/hodec_ctrl_tb.vvp
RESET_TEST  = build/rtl/hodec_reset_tb.vvp

.PHONY: all netlist rtl logic flow layout extracted layout-image test convert signoff pending check clean
.PHONY: comparator crossings crossings-trim conversions trim-ranges offset-between overload model model-params
.PHONY: sweep-params sweep-inl sweep-resolution sweep-temperature noise-budget longest-run model-step zero plots

all: netlist rtl layout extracted

# -----------------------------------------------------------------------------
# Leaf-cell netlists
# -----------------------------------------------------------------------------
# xschem comments out the top .subckt line, so it is restored for hand runs.
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' build/xschem/$*.raw.spice > $@
	rm -f build/xschem/$*.raw.spice
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# -----------------------------------------------------------------------------
# Drawn blocks
# -----------------------------------------------------------------------------
layout: build/layout/preamp_ota.gds

build/layout/preamp_ota.gds: layout/preamp_ota.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/preamp_ota.tcl < /dev/null > build/layout/preamp_ota.log 2>&1 \
	    || { tail -20 build/layout/preamp_ota.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/preamp_ota.log; exit 1; }

# Magic's extraction as signoff makes it, with the parallel fingers of each
# device folded into one instance for the whole-circuit benches. It is kept
# out of the layout target, whose planted layout fault must reach LVS.
extracted: build/extracted/preamp_ota.merged.spice

build/extracted/preamp_ota.merged.spice: build/layout/preamp_ota.gds build/xschem/preamp_ota.spice hodec/merge.py
	signoff extract signoff/preamp_ota.toml preamp_ota
	$(PYTHON) -m hodec.merge build/extracted/preamp_ota.spice $@

# committed picture, remade on request only
layout-image: build/layout/preamp_ota.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/preamp_ota_layout.png 900

# -----------------------------------------------------------------------------
# Control logic
# -----------------------------------------------------------------------------
rtl: $(COSIM) $(TESTBENCH) $(RESET_TEST)

$(COSIM): $(RTL) benches/cosim/hodec_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

$(TESTBENCH): $(RTL) $(MODEL) tb/hodec_ctrl_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

$(RESET_TEST): $(RTL) tb/hodec_reset_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Logic bench around the model and the reset test, as sign-off runs them
logic: rtl
	$(PYTHON) -m hodec.logic --folder build/logic

# Stock ORFS flow on the control logic, about 13 processor minutes
flow:
	$(PYTHON) flow/run.py

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

# transistor-level conversions at tt: three imbalances in one run, and the
# trimmed span run beside it
convert: all
	$(PYTHON) -m hodec.conversion --corner tt

signoff: all
	signoff run signoff/preamp_ota.toml
	signoff run signoff/hodec.toml

# -----------------------------------------------------------------------------
# Runs outside CI
# -----------------------------------------------------------------------------
# The comparator bench judges no row, so sign-off does not run it.
comparator: all
	signoff sim signoff/hodec.toml comparator --corner tt,ss_cold,ff_hot -j 2 --out build/comparator
	signoff sim signoff/hodec.toml comparator --corner tt --samples 8 -j 2 --out build/comparator-mismatch

# Short benches at the range crossings, which CI does not run.
crossings: all
	signoff run crossings/crossings.toml --only spec -j 2 --out build/crossings
	signoff sim crossings/crossings.toml comparator -j 2 --out build/crossings-comparator \
	    --corner slow_cold,fast_hot_low_supply,ss_low_rc,ff_high_rc

# The trim takes several CPU minutes at each of its two corners.
crossings-trim: all
	signoff run crossings/crossings_trim.toml --only spec -j 2 --out build/crossings-trim

# Mismatch samples trimmed at the two MIM corners, to show the room left in
# the trim ranges. CI samples the trim at tt only.
trim-ranges: all
	signoff sim signoff/hodec.toml trim --corner ss_cold --samples 4 -j 4 --out build/trim-ss_cold
	signoff sim signoff/hodec.toml trim --corner ff_hot --samples 4 -j 4 --out build/trim-ff_hot

# Trim at the two MIM corners with the bench imbalance halfway between the
# two offset codes found at 500 fF, recorded in records/offset_between.csv.
offset-between: all
	signoff sim records/transistor.toml offset_between --corner ss_cold,ff_hot -j 2 --out build/records/offset-between
	$(PYTHON) -m hodec.between --record build/records/offset-between --corners ss_cold,ff_hot

# Three conversions at tt through signoff, so a drawn cell is simulated as
# extracted.
conversions: all
	signoff sim records/transistor.toml conversions --corner tt -j 3 --out build/records/conversions

# One model bench at tt, block simulations and the model run in Icarus
model: all
	signoff sim signoff/hodec.toml model --corner tt -j 1 --out build/model

# The committed parameter file of the logic bench, written at tt
model-params: all
	signoff sim records/model.toml model_params --corner tt -j 1 --out build/model-params
	@mkdir -p tests/cases
	@{ echo "# Generated by make model-params (python3 -m hodec.model --params-only at corner tt)"; \
	   cat build/model-params/spec/model_params/tt/model.params; } > tests/cases/model_typical.params

# Three conversions at 0.8 pF and three back at 0, one ngspice run at tt.
overload: all
	signoff sim records/transistor.toml overload --corner tt -j 1 --out build/records/overload

# -----------------------------------------------------------------------------
# Model sweeps, recorded in records/
# -----------------------------------------------------------------------------
# The 25 C file of sweep-params is made at tt, 1.8 V and 25 C, so every sweep
# shares one set of block simulations. Run sweep-params first.
SWEEP_PARAMS ?= build/records/temperature/spec/model_params/tt_25/model.params

sweep-inl: all
	$(PYTHON) -m hodec.sweeps inl --params $(SWEEP_PARAMS)

sweep-resolution: all
	$(PYTHON) -m hodec.sweeps resolution --params $(SWEEP_PARAMS)

# Parameter files at five temperatures, from block simulations at each. One
# corner at a time, because each run starts two ngspice sessions.
sweep-params: all
	signoff sim records/temperature.toml model_params -j 1 --out build/records/temperature \
	    --corner tt_minus20,tt_0,tt_25,tt_50,tt_85

sweep-temperature: sweep-params
	$(PYTHON) -m hodec.sweeps temperature

# Noise budget of the model at tt: the spread at -400, 0 and +400 fF with all
# noise and with each block's noise entries set to zero in turn, 64 data words
# each. It reads the committed parameter file of make model-params.
noise-budget: all
	$(PYTHON) -m hodec.sweeps budget --params tests/cases/model_typical.params

# Data words of the model after a step of the input from 0 to +400 fF at tt,
# recorded in records/model_step.csv.
model-step: all
	$(PYTHON) -m hodec.sweeps step --params tests/cases/model_typical.params

# Longest one-way run of decisions inside the span at tt, ss_cold and ff_hot,
# from the model with the block simulations of each corner.
longest-run: all
	signoff sim records/model.toml model_params --corner tt,ss_cold,ff_hot -j 3 --out build/records/model-params
	$(PYTHON) -m hodec.sweeps longest

# Spread of the data word at zero input and at x = 1/2, 1/3 and 1/4 of a
# decision a sample, noise-free at each corner and with noise at tt,
# recorded in records/zero.csv.
zero: all
	signoff sim records/model.toml model_params --corner tt,ss_cold,ff_hot -j 3 --out build/records/model-params
	$(PYTHON) -m hodec.sweeps zero

# needs matplotlib, which CI does not install
plots:
	$(PYTHON) scripts/plot_sweeps.py

pending:
	@echo "signoff/pending, rows still open:"
	@cat signoff/pending

# signoff takes one worker a core of the machine. The unit tests and the short
# configuration of the drawn block (about 3 minutes) are started beside the
# whole macro, though in CI the macro's rows still began only when the drawn
# block's run had ended. Each run's verdict is judged on its own, and the
# macro's verdict is printed last.
check: all
	@$(MAKE) --no-print-directory pending
	@mkdir -p build/check
	@rm -f build/check/test.status build/check/preamp_ota.status
	@$(PYTHON) -m pytest -q tests > build/check/test.log 2>&1; echo $$? > build/check/test.status & \
	signoff run signoff/preamp_ota.toml > build/check/preamp_ota.log 2>&1; echo $$? > build/check/preamp_ota.status & \
	signoff run signoff/hodec.toml 2>&1 | tee build/check/hodec.log; macro=$${PIPESTATUS[0]}; wait; \
	echo "---- signoff/preamp_ota.toml"; cat build/check/preamp_ota.log; \
	echo "---- unit tests"; cat build/check/test.log; \
	echo "---- signoff/hodec.toml, its verdict again"; tail -n 1 build/check/hodec.log; \
	test "$$(cat build/check/preamp_ota.status)" = 0 -a "$$(cat build/check/test.status)" = 0 -a $$macro -eq 0

clean:
	rm -rf build
