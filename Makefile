XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/lp60_*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(XSCHEM_CELLS)))

PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all netlists rtl gates model clean

all: netlists rtl gates layout model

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

model: build/model/lp60_envelope.osdi

build/model/lp60_envelope.osdi: model/lp60_envelope.va
	@mkdir -p build/model
	openvaf $< -o $@

gates: build/netlist/lp60_selftest_gates.spice

build/netlist/lp60_selftest_gates.spice: rtl/lp60_selftest.sv flow/lp60_selftest_gates.tcl flow/gates_to_spice.py
	@mkdir -p build/netlist
	LIBERTY=$(LIBERTY) yosys -q -l build/netlist/lp60_selftest_gates.log -c flow/lp60_selftest_gates.tcl
	python3 flow/gates_to_spice.py build/netlist/lp60_selftest_gates.json $(STDCELL)/spice/sg13g2_stdcell.spice \
	    --top lp60_selftest --name lp60_selftest_gates --output $@

clean:
	rm -rf build

# CROSSINGS: each block's shortest bench once at the crossings of the ranges, outside CI
# The vce bench has no row, so signoff run skips it; it runs here at the corners as well.
.PHONY: crossings

CROSSINGS := slow_cold_high,fast_hot_low,slow_passives_fast,fast_passives_slow

crossings: all
	signoff sim crossings/labpulse60_crossings.toml sp kick edge vce wake startup det pd --corner $(CROSSINGS) \
	    --samples 0 --out build/crossings
	signoff sim signoff/labpulse60.toml vce --corner typical,slow,slow_hot,fast --out build/crossings-vce
	cat build/crossings/spec/table.md

# PLACE AND ROUTE OF THE SEQUENCER, DATASHEET PLOTS
include flow/flow.mk
include doc/datasheet.mk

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

# LAYOUT: the drawn core, its schematic netlist for LVS, and the committed picture
.PHONY: layout layout-png

KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_LEAVES := $(addprefix build/netlist/,lp60_cascode.spice lp60_switch_cell.spice lp60_detector.spice lp60_steer.spice)

layout: build/gds/lp60_core.gds build/netlist/lp60_core.spice

build/gds/lp60_core.gds: layout/lp60_core.tcl layout/lp60_steer.tcl layout/npn13g2.py layout/extblock.py
	@mkdir -p build/gds
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/lp60_core.tcl > build/gds/lp60_core.log 2>&1 \
	    || { tail -20 build/gds/lp60_core.log; exit 1; }
	$(KLAYOUT_ENV) klayout -zz -rd gds=$@ -r layout/extblock.py

build/netlist/lp60_core.spice: $(CORE_LEAVES) spice/lp60_core.spice
	cat $^ > $@

layout-png: doc/lp60_core_layout.png

doc/lp60_core_layout.png: build/gds/lp60_core.gds layout/render.py
	$(KLAYOUT_ENV) klayout -zz -rd gds=$< -rd png=$@ \
	    -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -r layout/render.py
