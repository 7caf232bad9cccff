CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: all setup netlists logic layout test ramp bootstrap signoff clean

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

clean:
	rm -rf build
