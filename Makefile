CONFIG := signoff/coolcolumn.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= settle
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all test sim readout smoke layout crossings headroom offset-groups clean

all: build/sequencer.spice

build/sequencer.v build/sequencer.json &: rtl/sequencer.sv scripts/synth.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/sequencer_synth.log -c scripts/synth.tcl

build/sequencer.spice: build/sequencer.json scripts/json_spice.py
	$(PYTHON) scripts/json_spice.py build/sequencer.json -o $@ --ports "clk rst_n test row_sel_in row_sel dac_code track"

test: all layout
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

readout: all
	signoff sim $(CONFIG) readout --corner tt
	$(PYTHON) scripts/held_values.py build/signoff/coolcolumn.sim.readout/spec/readout/tt

# each block's shortest bench once at the crossings, outside CI; the logs stay in build/crossings
CROSSINGS := ss_cold_high ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES := references clamp loop aux bus settle testmode

crossings: all
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1; \
		echo "$$bench $$corner exit $$?"; head -n 1 build/crossings/$$bench.$$corner.log; \
	done; done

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

headroom:
	$(PYTHON) scripts/headroom.py -o doc/headroom.rst

# not in CI: the match bench at ff_cold, 100 samples, mismatch on one group of devices at a time
offset-groups:
	$(PYTHON) scripts/offset_groups.py --corner ff_cold --samples 100 -j 2

clean:
	rm -rf build
