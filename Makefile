# InilockDivider

CONFIG := signoff/ilfd.toml
CORNERS := tt,ss_hot,ss_cold,ff_cold
JOBS ?= $(shell nproc)

.PHONY: sim cases signoff test risk bank operating clean

# trimmed divide at the typical corner
sim:
	signoff sim $(CONFIG) divide --corner tt

# known-answer decks of the measurement include, and checks of the edges bisection
cases:
	python3 tests/run_cases.py
	python3 tests/check_edges.py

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
