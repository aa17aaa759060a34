# make: sequencer netlist, stimulus and the typical PRBS7 eye with its plot
# make check: pytest, signoff run on each configuration, pending list
# make corners: every bench at the locked corners and the crossings, outside CI, into doc/corners.rst

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQ := build/seq
BENCHES := ac eye cid offset wakeup stab noise pd
LOCKED := tt ss_cold ss_hot ff_hot
CROSSINGS := ff_1v62_85c_rclow ff_1v62_m40c_rchigh ss_1v98_85c_rclow ss_1v62_m40c_rclow ff_1v98_85c_rchigh

all: seq stimulus eye

seq: $(SEQ)/seq.spice $(SEQ)/seq_ic.spice

$(SEQ)/seq.v: rtl/seq.sv scripts/seq_synth.tcl
	mkdir -p $(SEQ)
	TMPDIR=/tmp yosys -q -c scripts/seq_synth.tcl

$(SEQ)/seq.spice: $(SEQ)/seq.v scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py $< $@

$(SEQ)/seq_ic.spice: $(SEQ)/seq.spice scripts/seq_idle.py
	$(PYTHON) scripts/seq_idle.py $(SEQ)/seq_state.txt $(SEQ)

stimulus:
	$(PYTHON) -m flume_rx.stimulus bench/parts

eye: seq
	signoff sim signoff/flume_rx.toml eye --corner tt
	$(PYTHON) scripts/plot_eye.py build/signoff/flume_rx.sim.eye/spec/eye/tt/eye.dat build/eye_tt.png

check: seq
	$(PYTHON) -m pytest -q
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

# four corners at a time, two ngspice runs each; a failed run is recorded, not fatal
corners: seq stimulus
	rm -rf build/corners
	mkdir -p build/corners
	git describe --always --dirty=' with uncommitted changes' > build/corners/commit
	date +%F >> build/corners/commit
	$(MAKE) -j 4 $(addprefix build/corners/,$(addsuffix .log,$(LOCKED) $(CROSSINGS)))
	$(PYTHON) scripts/corners_table.py build/corners doc/corners.rst $(LOCKED) $(CROSSINGS)

build/corners/%.log:
	signoff sim bench/crossings.toml $(BENCHES) --corner $* -j 2 --out build/corners/$* > $@ 2>&1; \
		echo "exit status $$?" >> $@

clean:
	rm -rf build

.PHONY: all seq stimulus eye check corners clean
