CONFIG := signoff/coolcolumn.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= settle
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all test sim readout readout-mismatch smoke layout crossings headroom offset-groups plots model-transfer model-sequence clean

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

# not in CI: the readout sequence with five mismatch seeds at tt and ss_cold
readout-mismatch: all layout
	signoff sim crossings/readout_mismatch.toml readout --corner tt,ss_cold --samples 5 -j 2 --out build/readout_mismatch

# each block's shortest bench once at the crossings, outside CI; the logs stay in build/crossings
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' crossings/crossings.toml)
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

# not in CI: the datasheet's plots, from kept records of signoff sim, with matplotlib in a venv of its own
PLOT_VENV := build/plotvenv
PLOT_RUNS := settle.tt settle.ss_hot_rhigh_clow settle.ss_hot_rlow_chigh loop.tt thd.tt rejection.tt rejection.ss_hot_rhigh_clow disturb.tt disturb.ss_hot_rhigh_clow
MODEL_TRANSFER ?= build/model/transfer.dat

# the model's transfer curve is drawn where the file exists, and must exist where MODEL_TRANSFER is given
ifeq ($(origin MODEL_TRANSFER),file)
TRANSFER_OPTION := --transfer-if-present $(MODEL_TRANSFER)
else
TRANSFER_OPTION := --transfer $(MODEL_TRANSFER)
endif

.NOTPARALLEL: plots
plots: $(PLOT_VENV)/bin/python $(PLOT_RUNS:%=build/plots/%/sim.log)
	$(PLOT_VENV)/bin/python scripts/plots.py --runs build/plots --out doc/plots $(TRANSFER_OPTION)

$(PLOT_VENV)/bin/python:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet numpy matplotlib

# a bench's next run empties its folder, so each record is copied out; never run two of one bench at once.
# signoff sim exits 1 on a missed row too: the status is kept in the log, and plots.py reads the figures line
build/plots/%/sim.log: build/sequencer.spice build/layout/coa.gds
	rm -rf $(@D)
	mkdir -p $(@D)
	signoff sim $(CONFIG) $(basename $*) --corner $(subst .,,$(suffix $*)) > $(@D)/sim.part 2>&1; echo "exit $$?" >> $(@D)/sim.part
	cat $(@D)/sim.part
	cp -r build/signoff/coolcolumn.sim.$(basename $*)/spec/$(basename $*)/$(subst .,,$(suffix $*))/. $(@D)/
	mv $(@D)/sim.part $@

# not in CI: long records with the real-number model, parameters from one model bench run at tt;
# signoff sim exits 1 on a missed row too, so the parameter file alone must exist
build/model/model_params.txt: build/layout/coa.gds $(wildcard cells/*.spice) model/column_model.sv $(wildcard benches/model/*)
	signoff sim $(CONFIG) model --corner tt || true
	mkdir -p build/model
	cp build/signoff/coolcolumn.sim.model/spec/model/tt/model_params.txt $@

model-transfer: build/model/model_params.txt
	$(PYTHON) scripts/model_records.py transfer --params $< > build/model/transfer.log 2>&1; status=$$?; cat build/model/transfer.log; exit $$status

model-sequence: build/model/model_params.txt
	$(PYTHON) scripts/model_records.py sequence --params $< > build/model/sequence.log 2>&1; status=$$?; cat build/model/sequence.log; exit $$status

clean:
	rm -rf build
