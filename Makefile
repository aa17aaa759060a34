# make: sequencer netlist, stimulus and the typical PRBS7 eye with its plot
# make check: pytest, signoff run on each configuration, pending list
# make corners: every bench at every locked corner, outside CI

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQ := build/seq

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

corners: seq
	@for bench in ac eye cid offset wakeup stab noise pd; do \
		for corner in tt ss_cold ss_hot ff_hot; do \
			signoff sim signoff/flume_rx.toml $$bench --corner $$corner; \
		done; \
	done

clean:
	rm -rf build

.PHONY: all seq stimulus eye check corners clean
