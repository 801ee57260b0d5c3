# InilockDivider

CONFIG := signoff/ilfd.toml
CORNERS := tt,ss_hot,ss_cold,ff_cold
JOBS ?= $(shell nproc)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

CROSSINGS := ss_cold_nominal,ff_hot_nominal,ss_hot_crossed,ss_cold_crossed,ff_cold_crossed,ff_hot_crossed
MISMATCH_CORNERS := ss_hot,ff_cold
SAMPLES := 10

.PHONY: sim cases signoff test risk bank operating between crossings mismatch datasheet-runs layout layout-png clean

# trimmed divide at the typical corner
sim:
	signoff sim $(CONFIG) divide --corner tt

# known-answer decks of the measurement include, and checks of the edges and between benches
cases:
	python3 tests/run_cases.py
	python3 tests/check_edges.py
	python3 tests/check_between.py

# core layout from the kit's device generators; Magic exits 0 even when the script fails, so check the GDS
layout:
	rm -f build/layout/ilfd_core.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ilfd_core.tcl </dev/null >build/layout/magic.log 2>&1 || true
	grep -E '^ilfd_core|rror' build/layout/magic.log || true
	test -s build/layout/ilfd_core.gds || { tail -n 5 build/layout/magic.log; exit 1; }

# picture of the built layout for the documents
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ilfd_core.gds doc/ilfd_core_layout.png

# the whole sign-off
signoff:
	signoff run $(CONFIG) -j $(JOBS)

# what CI runs
test:
	bash tests/run_all.sh

# transistor lock edges at 400 and 150 mVpp, with the trim, at every corner (outside CI)
risk:
	signoff sim $(CONFIG) edges --corner $(CORNERS) --at edge_vpp=0.4,0.15 -j 4 --out build/risk

# free-running frequency at every code, at every corner
bank:
	signoff sim $(CONFIG) bank --corner $(CORNERS) --out build/bank

# tail bias, modulation depth and headroom at the trimmed code, at every corner
operating:
	signoff sim $(CONFIG) operating --corner $(CORNERS) --schematic --out build/operating

# lock and sensitivity cases, at the trimmed code, on dies whose fixed MIM puts f0 half a step above and below 1.60 GHz, at every corner (outside CI)
# The bench runs its two dies side by side, so one corner runs at a time.
between:
	signoff sim $(CONFIG) between --corner $(CORNERS) -j 1 --out build/between

# operating, bank, startup and divide at the crossings of bench/crossings.toml, which CI never names (outside CI)
crossings:
	signoff sim bench/crossings.toml operating bank startup divide --corner $(CROSSINGS) --schematic -j 2 --out build/crossings

# lock bench, nominal and on fixed-seed mismatch samples 1 to 10, at ss_hot and ff_cold (outside CI)
mismatch:
	signoff sim $(CONFIG) lock --corner $(MISMATCH_CORNERS) --samples $(SAMPLES) -j 2 --out build/mismatch

# supply step and droop, relock after a gap in the injection, and the phase noise estimate, at tt on the schematic (outside CI)
datasheet-runs:
	signoff sim $(CONFIG) supply_step relock noise --corner tt --schematic -j 3 --out build/datasheet

clean:
	rm -rf build
