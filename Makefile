XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/lp60_*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(XSCHEM_CELLS)))

PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all netlists rtl gates clean

all: netlists rtl gates

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/netlist -N $*.spice $*.sch
	@test -s $@

rtl: build/rtl/lp60_selftest.vvp

build/rtl/lp60_selftest.vvp: rtl/lp60_selftest.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

gates: build/netlist/lp60_selftest_gates.spice

build/netlist/lp60_selftest_gates.spice: rtl/lp60_selftest.sv flow/lp60_selftest_gates.tcl flow/gates_to_spice.py
	@mkdir -p build/netlist
	LIBERTY=$(LIBERTY) yosys -q -l build/netlist/lp60_selftest_gates.log -c flow/lp60_selftest_gates.tcl
	python3 flow/gates_to_spice.py build/netlist/lp60_selftest_gates.json $(STDCELL)/spice/sg13g2_stdcell.spice \
	    --top lp60_selftest --name lp60_selftest_gates --output $@

clean:
	rm -rf build

# CROSSINGS: each block's shortest bench once at the crossings of the ranges, outside CI
.PHONY: crossings

CROSSINGS := slow_cold_high,fast_hot_low,slow_passives_fast,fast_passives_slow

crossings: all
	signoff sim crossings/labpulse60_crossings.toml sp edge vce wake startup det pd --corner $(CROSSINGS) \
	    --samples 0 --out build/crossings
	cat build/crossings/spec/table.md

# TESTS: the Python measurements, then every signoff configuration, whole
.PHONY: test pytest signoff-run

test: all pytest signoff-run

pytest:
	python3 -m pytest -q tests

signoff-run:
	@echo "== signoff/pending"; cat signoff/pending
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status
