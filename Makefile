# make: layouts, sequencer netlist, stimulus and the typical PRBS7 eye with its plot
# make layout: tia, gm, lpf, ma, buf, bias and refshare drawn from layout/*.tcl into build/layout, and the macro around them
# make macro: the macro's GDS, LEF and extracted netlist in build/macro
# make array-layout: the four-channel array drawn from four turned macros and the shared reference into build/layout
# make check: layouts, pytest, signoff run on each configuration, pending list
# make corners: every bench at the locked corners and the crossings, outside CI, into doc/corners.rst
# make extremes: wake-up at the fastest and slowest bypassed loop, outside CI, into build/extremes
# make release: one release at ss_cold followed to 500 us, outside CI, into build/release
# make mismatch: wake-up with five mismatch samples at the locked corners, outside CI, into build/mismatch
# make array: the four-channel array's crosstalk, dark victim and power-down at the locked corners, outside CI, into build/array
# make million: the model bench with its million-bit runs at the locked corners, outside CI, into doc/million.rst
# make integrator: sensitivity, overload and eye width against the light's peak at the locked corners, outside CI, into doc/integrator.rst
# make datasheet RUN=build/signoff/flume_rx NAME="CI of <commit>": plots, characteristics and the README's results

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQ := build/seq
ROUTED := build/seqflow/results/sky130hd/seq/base
BENCHES := ac psrr eye cid offset wakeup op stab noise pd
DRAWN := tia gm lpf ma buf bias refshare
comma := ,
space := $(empty) $(empty)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
KIT_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog
LOCKED := tt ss_cold ss_hot ff_hot
CROSSINGS := ff_1v62_85c_rclow ff_1v62_m40c_rchigh ss_1v98_85c_rclow ss_1v62_m40c_rclow ff_1v98_85c_rchigh

# the eye and the macro's views side by side once the layouts and the sequencer are built
all: seq stimulus layout
	$(MAKE) --no-print-directory -j 2 eye macro

seq: $(SEQ)/seq.spice $(SEQ)/seq_ic.spice $(SEQ)/seq_ic_extracted.spice $(SEQ)/seq_ic_array.spice $(SEQ)/seq.gds

# the sequencer as the stock flow routes it, in a folder of its own because the seq_flow bench empties build/flow
$(ROUTED)/6_final.v $(ROUTED)/6_final.gds &: rtl/seq.sv flow/config.mk flow/seq.sdc flow/seq_flow.sh flow/seq_sta.tcl
	mkdir -p build
	bash flow/seq_flow.sh build/seqflow > build/seqflow.log
	touch $(ROUTED)/6_final.v $(ROUTED)/6_final.gds

$(SEQ)/seq.spice: $(ROUTED)/6_final.v scripts/seq_spice.tcl
	mkdir -p $(SEQ)
	TMPDIR=/tmp yosys -q -c scripts/seq_spice.tcl

$(SEQ)/seq.gds: $(ROUTED)/6_final.gds scripts/gds_top.py
	mkdir -p $(SEQ)
	$(PYTHON) scripts/gds_top.py seq $< $@

# register values once idle, and the clock edge on which partial falls
$(SEQ)/seq_state.txt: rtl/seq.sv tb/seq_idle_tb.sv
	mkdir -p $(SEQ)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $(SEQ)/seq_idle.vvp tb/seq_idle_tb.sv rtl/seq.sv \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n $(SEQ)/seq_idle.vvp > $@.part
	mv $@.part $@

$(SEQ)/seq_ic.spice: $(SEQ)/seq_state.txt $(SEQ)/seq.spice scripts/seq_idle.py
	$(PYTHON) scripts/seq_idle.py $(SEQ)/seq_state.txt $(SEQ)/seq.spice $@

# the same table in the names of the sequencer extracted from its layout, which every bench simulates
$(SEQ)/seq_ic_extracted.spice: $(SEQ)/seq_ic.spice scripts/flat_ic.py
	$(PYTHON) scripts/flat_ic.py seq $< $@

# and once for each of the array's four channels
$(SEQ)/seq_ic_array.spice: $(SEQ)/seq_ic.spice scripts/flat_ic.py
	$(PYTHON) scripts/flat_ic.py array $< $@

layout: $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN))) build/layout/flume_rx.gds

# the top level reads every block but the array's shared reference, and the flow's sequencer
build/layout/flume_rx.gds: $(addprefix build/layout/,$(addsuffix .gds,$(filter-out refshare,$(DRAWN)))) $(SEQ)/seq.gds layout/wires.tcl

# the array reads the drawn macro and the shared reference
build/layout/flume_rx4.gds: build/layout/flume_rx.gds build/layout/refshare.gds layout/wires.tcl

array-layout: build/layout/flume_rx4.gds

build/layout/%.gds: layout/%.tcl layout/procs.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -s $@

stimulus:
	$(PYTHON) -m flume_rx.stimulus bench/parts

eye: seq stimulus layout
	signoff sim signoff/flume_rx.toml eye --corner tt
	$(PYTHON) scripts/plots.py eye build/signoff/flume_rx.sim.eye/spec/eye/tt/eye.dat build/eye_tt.png

# the tests and the configurations run side by side, because the receiver's wake-up decks are the longest job
check: seq layout macro
	$(MAKE) --no-print-directory -j $(words pytest $(CONFIGS)) pytest $(addprefix signoff-,$(notdir $(basename $(CONFIGS))))
	@echo "signoff/pending:"
	@cat signoff/pending

pytest:
	@mkdir -p build
	@$(PYTHON) -m pytest -q > build/pytest.log 2>&1; status=$$?; \
		echo "$(PYTHON) -m pytest -q"; cat build/pytest.log; exit $$status

signoff-%:
	@mkdir -p build
	@signoff run signoff/$*.toml > build/signoff-$*.log 2>&1; status=$$?; \
		echo "signoff run signoff/$*.toml"; cat build/signoff-$*.log; exit $$status

# every corner at once, one ngspice run each, so the wake-up decks run side by side; a failed run is recorded, not fatal
corners: seq stimulus layout
	rm -rf build/corners
	mkdir -p build/corners
	git describe --always --dirty=' with uncommitted changes' > build/corners/commit
	date +%F >> build/corners/commit
	$(MAKE) -j $(words $(LOCKED) $(CROSSINGS)) $(addprefix build/corners/,$(addsuffix .log,$(LOCKED) $(CROSSINGS)))
	$(PYTHON) scripts/tables.py corners build/corners doc/corners.rst $(LOCKED) $(CROSSINGS)

build/corners/%.log:
	signoff sim bench/crossings.toml $(BENCHES) --corner $* -j 1 --out build/corners/$* > $@ 2>&1; \
		echo "exit status $$?" >> $@

# each wake-up point runs its reference and releases side by side (up to four ngspice runs), so -j counts points
extremes: seq stimulus layout
	rm -rf build/extremes
	mkdir -p build/extremes
	git describe --always --dirty=' with uncommitted changes' > build/extremes/commit
	signoff sim bench/extremes.toml wakeup --corner fastest_bypass,slowest_bypass_plus,slowest_bypass_minus \
		-j 2 --out build/extremes/run > build/extremes/wakeup.log 2>&1; echo "exit status $$?" >> build/extremes/wakeup.log
	cat build/extremes/wakeup.log

release: seq stimulus layout
	rm -rf build/release
	mkdir -p build/release
	git describe --always --dirty=' with uncommitted changes' > build/release/commit
	date +%F >> build/release/commit
	echo "signoff sim bench/release.toml release --corner ss_cold -j 1 --out build/release/run" > build/release/release.log
	signoff sim bench/release.toml release --corner ss_cold -j 1 --out build/release/run >> build/release/release.log 2>&1; \
		echo "exit status $$?" >> build/release/release.log
	cat build/release/release.log

# the array's four benches at every locked corner, each crosstalk bench with its two transients side by side
ARRAY_BENCHES := array_crosstalk array_dark array_pd array_copies

array: seq stimulus layout
	rm -rf build/array
	mkdir -p build/array
	git describe --always --dirty=' with uncommitted changes' > build/array/commit
	date +%F >> build/array/commit
	echo "signoff sim bench/array.toml $(ARRAY_BENCHES) --corner $(subst $(space),$(comma),$(LOCKED)) -j 2 --out build/array/run" \
		> build/array/array.log
	signoff sim bench/array.toml $(ARRAY_BENCHES) --corner $(subst $(space),$(comma),$(LOCKED)) -j 2 \
		--out build/array/run >> build/array/array.log 2>&1; echo "exit status $$?" >> build/array/array.log
	cat build/array/array.log

mismatch: seq stimulus layout
	rm -rf build/mismatch
	mkdir -p build/mismatch
	git describe --always --dirty=' with uncommitted changes' > build/mismatch/commit
	signoff sim signoff/flume_rx.toml wakeup_mismatch --corner $(subst $(space),$(comma),$(LOCKED)) --samples 5 \
		-j 4 --out build/mismatch/run > build/mismatch/wakeup.log 2>&1; echo "exit status $$?" >> build/mismatch/wakeup.log
	cat build/mismatch/wakeup.log

million: layout
	rm -rf build/million
	mkdir -p build/million
	git describe --always --dirty=' with uncommitted changes' > build/million/commit
	date +%F >> build/million/commit
	signoff sim signoff/flume_rx.toml model --corner $(subst $(space),$(comma),$(LOCKED)) -j 4 \
		--out build/million/run > build/million/model.log 2>&1; echo "exit status $$?" >> build/million/model.log
	$(PYTHON) scripts/tables.py million build/million doc/million.rst

MACRO := build/macro

macro: layout $(MACRO)/seq_ic.spice
	mkdir -p $(MACRO)
	cp build/layout/flume_rx.gds $(MACRO)/flume_rx.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/macro_lef.tcl < /dev/null > $(MACRO)/lef.log 2>&1 || { cat $(MACRO)/lef.log; exit 1; }
	test -s $(MACRO)/flume_rx.lef
	signoff extract signoff/macro.toml flume_rx
	cp build/extracted/flume_rx.spice $(MACRO)/flume_rx.spice

# the sequencer's idle table in the flat names of the macro's extracted netlist
$(MACRO)/seq_ic.spice: $(SEQ)/seq_ic.spice scripts/flat_ic.py
	$(PYTHON) scripts/flat_ic.py macro $< $@

# each corner's bisections run one after another, and JOBS of them side by side
JOBS ?= 2

integrator: seq stimulus layout
	rm -rf build/integrator
	mkdir -p build/integrator/runs
	git describe --always --dirty=' with uncommitted changes' > build/integrator/commit
	date +%F >> build/integrator/commit
	$(PYTHON) scripts/integrator.py sweep build/integrator $(JOBS) > build/integrator/sweep.log 2>&1; \
		echo "exit status $$?" >> build/integrator/sweep.log
	cat build/integrator/sweep.log
	$(PYTHON) scripts/integrator.py page build/integrator doc/integrator.rst

RUN ?= build/signoff/flume_rx

datasheet:
	@test -n "$(NAME)" || { echo 'make datasheet: name the run, e.g. NAME="CI of 6e4dc37"' >&2; exit 1; }
	$(PYTHON) scripts/plots.py datasheet $(RUN) doc "$(NAME)"
	$(PYTHON) scripts/tables.py datasheet $(RUN) doc/characteristics.rst "$(NAME)"
	$(PYTHON) scripts/tables.py results $(RUN) README.md "$(NAME)"

clean:
	rm -rf build

.PHONY: all seq layout macro array-layout stimulus eye check pytest corners extremes release array mismatch million integrator datasheet clean
