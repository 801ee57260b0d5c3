# InilockDivider

CONFIG := signoff/ilfd.toml
CORNERS := tt,ss_hot,ss_cold,ff_cold
JOBS ?= $(shell nproc)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: sim cases signoff test risk bank operating layout layout-png clean

# trimmed divide at the typical corner
sim:
	signoff sim $(CONFIG) divide --corner tt

# known-answer decks of the measurement include, and checks of the edges bisection
cases:
	python3 tests/run_cases.py
	python3 tests/check_edges.py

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

clean:
	rm -rf build
