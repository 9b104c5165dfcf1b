CONFIG := signoff/coolcolumn.toml
BENCH ?= settle
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all test sim readout smoke layout clean

all: build/sequencer.spice

build/sequencer.v: rtl/sequencer.sv scripts/synth.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/sequencer_synth.log -c scripts/synth.tcl

build/sequencer.spice: build/sequencer.v scripts/spice_netlist.py
	$(PYTHON) scripts/spice_netlist.py build/sequencer.v -o $@ --ports "clk rst_n test row_sel_in row_sel dac_code track"

test: all
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

readout: all
	signoff sim $(CONFIG) readout --corner tt
	$(PYTHON) scripts/held_values.py build/signoff/coolcolumn.sim.readout/spec/readout/tt

layout: build/layout/coa.gds doc/layout.png

build/layout/coa.gds: layout/coa.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/coa.tcl > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; false)
	test -s $@

doc/layout.png: build/layout/coa.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $< $@

smoke: all
	cd tests && ngspice -b sequencer_smoke.sp

clean:
	rm -rf build
