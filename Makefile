CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
COMPARE_REV ?= 8ceab37
COMPARED := subtractor select ota cmfb feedback comparator

.PHONY: all setup netlists logic flow layout test ramp model budget mismatch sine ra_offset bootstrap crossed bist signoff compare-schematics clean

all: netlists logic layout

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(dir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Magic carries on past a failed script line, so only a fresh GDS counts
layout: build/layout/residue_path.gds

build/layout/residue_path.gds: layout/residue_path.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/residue_path.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

logic: build/logic/adc_logic.vvp build/logic/logic_tb.vvp

build/logic/adc_logic.vvp: rtl/adc_logic.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

build/logic/logic_tb.vvp: rtl/adc_logic.sv model/adc_model.sv benches/logic_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# the logic's OpenROAD flow and its sign-off timing, as the flow bench runs them
flow:
	SIGNOFF_DIR= bash flow/run.sh

setup:
	python3 -m pip install --quiet --disable-pip-version-check numpy pytest

test: setup all
	python3 -m pytest -q tests

ramp: setup all
	signoff sim signoff/adc.toml ramp --corner tt

# MODEL
# The block simulations need signoff's cells, so the model runs as its bench at tt. Its code files
# (the first draw's slow ramp and sine) are copied to build/model.
MODEL_RUN := build/model/spec/model/tt

model: setup all
	signoff sim signoff/adc.toml model --corner tt --out build/model
	cp $(MODEL_RUN)/draw1000_ramp_codes.txt build/model/ramp_codes.txt
	cp $(MODEL_RUN)/draw1000_sine_codes.txt build/model/sine_codes.txt

# each error term of the budget alone, on the parameters of the last make model
budget: setup
	@test -s $(MODEL_RUN)/params.json || { echo "run make model first"; exit 1; }
	SIGNOFF_DIR=build/budget python3 scripts/model_bench.py --params $(MODEL_RUN)/params.json --budget --draws 30

# datasheet plots from the last sign-off run of signoff/adc.toml
SIGNOFF_SPEC := build/signoff/adc/spec

plots:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 scripts/plot_ramp.py $(SIGNOFF_SPEC)/ramp/tt doc/plots/ramp_tt.png --title "ramp at tt, 10 MS/s"
	python3 scripts/plot_datasheet.py $(SIGNOFF_SPEC) doc/plots

# five fixed mismatch seeds of the typical ramp, two at a time (eight slices), outside CI
mismatch: setup all
	signoff sim benches/mismatch.toml ramp --corner tt -j 2 --out build/mismatch > build/mismatch.log 2>&1; \
	    status=$$?; cat build/mismatch.log; exit $$status

# SINE
# A coherent 2.97 MHz full-scale sine at every corner and the over-range steps at tt and ss_cold,
# outside CI. The runs go one after the other, so that no more than four ngspice runs are held.
sine: setup all
	python3 scripts/sine_corners.py

# the RA's output offset over 30 fixed seeds at every corner, outside CI
ra_offset: all
	signoff sim benches/ra_offset.toml ra_offset -j 8 --out build/ra_offset > build/ra_offset.log 2>&1; \
	    status=$$?; grep '^row' build/ra_offset.log; exit $$status

# the bootstrap's oxide check has no locked row, so signoff run leaves it out
BOOTSTRAP_CORNERS := tt ss_cold ff_hot

bootstrap: all
	@mkdir -p build
	@pids=""; for corner in $(BOOTSTRAP_CORNERS); do \
	    signoff sim signoff/adc.toml bootstrap --corner $$corner -j 1 --out build/bootstrap_$$corner > build/bootstrap_$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	python3 scripts/oxide_check.py $(foreach corner,$(BOOTSTRAP_CORNERS),$(corner)=build/bootstrap_$(corner)/spec/bootstrap/$(corner)/run.log) || status=1; \
	exit $$status

# CROSSED CORNERS
# Outside CI. A run keeps its log only once it has finished, so an interrupted make crossed
# resumes with the runs that are missing. make clean starts it afresh.
CROSSED_CORNERS := ss_1v62_hot ss_1v98_cold ff_1v62_hot ss_rc_low ff_rc_high sf_1v62_cold fs_1v62_cold
CROSSED_BENCHES := loop settling offset comparator bootstrap
CROSSED_LOGS := $(foreach bench,$(CROSSED_BENCHES),$(CROSSED_CORNERS:%=build/crossed/$(bench)_%.log))

crossed: all
	$(MAKE) --no-print-directory -j3 $(CROSSED_LOGS)
	@grep -h '^row ' $(CROSSED_LOGS)
	@status=0; \
	python3 scripts/oxide_check.py $(foreach corner,$(CROSSED_CORNERS),$(corner)=build/crossed/bootstrap_$(corner)/spec/bootstrap/$(corner)/run.log) || status=1; \
	for log in $(CROSSED_LOGS); do \
	    grep -q '^row ' $$log || { echo "$$log: no row judged"; status=1; }; \
	done; \
	if grep -h '^row ' $(CROSSED_LOGS) | grep -v ', met '; then status=1; fi; \
	exit $$status

# offset runs without mismatch here; its sampled row is run by hand with --samples 10
build/crossed/%.log:
	@mkdir -p $(dir $@)
	stem=$*; bench=$${stem%%_*}; corner=$${stem#*_}; \
	signoff sim benches/crossed.toml $$bench --corner $$corner --samples 0 -j 1 --out build/crossed/$* > $@.part 2>&1; \
	mv $@.part $@

# SELF-TEST
# Quantized ramps (and the code files in BIST_CODES) through the self-test's testbench against
# linearity.py, then a synthesis of adc_digital that fails on a latch and prints its cell count.
BIST_CODES ?=
BIST_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
BIST_RTL := rtl/adc_logic.sv rtl/adc_bist.sv rtl/adc_digital.sv

bist: setup
	@mkdir -p build/bist
	python3 scripts/bist_check.py --examples build/bist/codes $(BIST_CODES) > build/bist/check.log 2>&1; \
	    status=$$?; cat build/bist/check.log; \
	    if grep -q '^bist_disagreements = [1-9]' build/bist/check.log; then status=1; fi; \
	    exit $$status
	yosys -q -l build/bist/synth.log -p "read_slang $(BIST_RTL) --top adc_digital; \
	    synth -flatten -top adc_digital; check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH*; \
	    dfflibmap -liberty $(BIST_LIB); abc -D 16700 -liberty $(BIST_LIB); opt_clean -purge; \
	    tee -q -o build/bist/cells.txt stat -liberty $(BIST_LIB)"
	@grep -m1 -E '[0-9]+ +[0-9.E+]+ +cells' build/bist/cells.txt

signoff: all
	signoff run signoff/adc.toml

# netgen compares each listed cell at COMPARE_REV with the work tree, run by hand
compare-schematics:
	python3 scripts/compare_schematics.py --rev $(COMPARE_REV) $(COMPARED)

clean:
	rm -rf build
