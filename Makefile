# tiara-null build

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS := mixer lo_driver slice bias
LEAVES := opamp3 tia_main tia_aux rf2_trim lnta combiner
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist layout extract test clean

all: netlist layout extract model

netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) | build/netlist
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $< > build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi
	@test -s $@

build/netlist:
	mkdir -p $@

# Draw the I slice; Magic reuses stale views of generated devices, so start from an empty folder
layout: build/layout/slice.gds

build/layout/slice.gds: layout/slice.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/slice.tcl > slice.log 2>&1 || (cat slice.log; exit 1)
	@test -s $@

# Extract the slice with Magic through signoff, then merge the MOS fingers for simulation
extract: build/extracted/slice.spice

build/extracted/slice.spice: build/layout/slice.gds build/netlist/slice.spice layout/fingers.tcl
	rm -rf build/extracted/magic
	signoff extract signoff/slice.toml slice --to build/extracted/magic
	$(TCLSH) layout/fingers.tcl build/extracted/magic/slice.spice $@

# Picture of the drawn slice for the README, written by KLayout in the kit's colours
PYTHON_EXE ?= python3
.PHONY: picture
picture: build/layout/slice.gds
	$(PYTHON_EXE) layout/picture.py $< doc/slice_layout.png 1400

clean:
	rm -rf build

include model/model.mk
include doc/datasheet.mk

TCLSH := tclsh
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Run the receiver at typical and print its table
.PHONY: typical
all: typical
typical: netlist layout extract model
	$(TCLSH) benches/typical.tcl conv noise loop startup lo_start model

# Measurement tests, then every sign-off configuration, all at once: each but the last writes its log,
# which is printed when it ends, and the last prints as it runs
test: netlist layout extract model
	$(TCLSH) tests/all.tcl
	$(TCLSH) doc/runs.tcl build/signoff/commit.txt
	@status=0; background=""; last=$(lastword $(RUN_CONFIGS)); \
	for config in $(filter-out $(lastword $(RUN_CONFIGS)),$(RUN_CONFIGS)); do \
		log=build/signoff/$$(basename $$config .toml).run.log; \
		echo "== signoff run $$config, in the background into $$log"; \
		signoff run $$config > $$log 2>&1 & background="$$background $$!:$$config:$$log"; \
	done; \
	echo "== signoff run $$last"; \
	signoff run $$last || status=1; \
	for entry in $$background; do \
		pid=$${entry%%:*}; rest=$${entry#*:}; config=$${rest%%:*}; log=$${rest#*:}; \
		wait $$pid || status=1; \
		echo "== signoff run $$config"; cat $$log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Recorded transistor two-tone runs beside the model (too long for CI) at tt, ss_hot and ss_cold, the
# corners of the model's lowest IIP3, all at once. Each corner keeps its own folder, because a run
# empties its folder first.
TWOTONE_CORNERS := tt ss_hot ss_cold
.PHONY: twotone
twotone: netlist layout extract
	$(TCLSH) doc/runs.tcl build/signoff/twotone.commit.txt
	@pids=""; for corner in $(TWOTONE_CORNERS); do \
		signoff sim signoff/tiara.toml twotone --corner $$corner --out build/signoff/tiara.sim.twotone.$$corner & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

# The benches at crossed corners of process, passives, supply and temperature (too long for CI)
.PHONY: crossed
crossed: netlist layout extract
	signoff run crossed/crossed.toml
