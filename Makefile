CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
COMPARE_REV ?= 8ceab37
COMPARED := subtractor select ota cmfb feedback comparator

.PHONY: all setup netlists logic layout test ramp mismatch bootstrap signoff compare-schematics clean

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

build/logic/logic_tb.vvp: rtl/adc_logic.sv benches/logic_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

setup:
	python3 -m pip install --quiet --disable-pip-version-check numpy pytest

test: setup all
	python3 -m pytest -q tests

ramp: setup all
	signoff sim signoff/adc.toml ramp --corner tt

# three fixed mismatch seeds of the typical ramp, one seed at a time, outside CI
mismatch: setup all
	signoff sim benches/mismatch.toml ramp --corner tt -j 1 --out build/mismatch > build/mismatch.log 2>&1; \
	    status=$$?; cat build/mismatch.log; exit $$status

# the bootstrap's oxide check has no locked row, so signoff run leaves it out
bootstrap: all
	for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/adc.toml bootstrap --corner $$corner --out build/bootstrap_$$corner > build/bootstrap_$$corner.log 2>&1 & \
	done; wait
	for corner in tt ss_cold ff_hot; do \
	    grep -o "bootstrap $$corner:.*max_vgs_v=[0-9.]*, max_vgd_v=[0-9.]*" build/bootstrap_$$corner.log || exit 1; \
	done

signoff: all
	signoff run signoff/adc.toml

# netgen compares each listed cell at COMPARE_REV with the work tree, run by hand
compare-schematics:
	python3 scripts/compare_schematics.py --rev $(COMPARE_REV) $(COMPARED)

clean:
	rm -rf build
