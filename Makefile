# InilockDivider

CONFIG := signoff/ilfd.toml
CORNERS := tt,ss_hot,ss_cold,ff_cold
JOBS ?= $(shell nproc)

.PHONY: sim cases signoff test risk clean

# trimmed divide at the typical corner
sim:
	signoff sim $(CONFIG) divide --corner tt

# known-answer decks of the measurement include
cases:
	python3 tests/run_cases.py

# the whole sign-off
signoff:
	signoff run $(CONFIG) -j $(JOBS)

# what CI runs
test:
	bash tests/run_all.sh

# transistor lock edges at 400 and 150 mVpp, with the trim, at every corner (outside CI)
risk:
	signoff sim $(CONFIG) edges --corner $(CORNERS) --at edge_vpp=0.4,0.15 -j 4 --out build/risk

clean:
	rm -rf build
