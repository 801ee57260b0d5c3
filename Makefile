# InilockDivider

CONFIG := signoff/ilfd.toml
CORNERS := tt,ss_hot,ss_cold,ff_cold
JOBS ?= $(shell nproc)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

CROSSINGS := ss_cold_nominal,ff_hot_nominal,ss_hot_crossed,ss_cold_crossed,ff_cold_crossed,ff_hot_crossed,tt_high_supply
# the crossings that the drawn divider runs again as extracted: the schematic's slowest start-ups and the bank's ends
CROSSINGS_DRAWN := ff_hot_nominal,ss_hot_crossed,ss_cold_crossed,ff_cold_crossed,ff_hot_crossed
MISMATCH_CORNERS := ss_hot,ff_cold
SAMPLES := 10

MODEL := model/ilfd_model.sv model/ilfd_injection.sv
MODEL_PARAMS := tests/cases/model_params_case.svh

# run folders of the datasheet's figures and plots
BANK ?= build/bank
RISK ?= build/risk
MAPS ?= build/map
WAVES ?= build/waves
DUTY ?= build/duty30
MAP_EDGES ?= build/map_edges
REFERENCE ?= build/reference
REFERENCE_SAMPLES := 10
PLOT_PYTHON ?= python3

.PHONY: sim cases signoff test risk bank operating mirror nodes between crossings mismatch reference sweeps sweep-plots rating datasheet-runs layout layout-png model-test model-lock params map plot-runs plots clean


# trimmed divide at the typical corner
sim:
	signoff sim $(CONFIG) divide --corner tt

# known-answer decks of the measurement include, and checks of the benches, the reference and the map inputs
cases:
	python3 tests/run_cases.py
	python3 tests/check_edges.py
	python3 tests/check_between.py
	python3 tests/check_model_params.py
	python3 tests/check_stress.py
	python3 tests/check_noise.py
	python3 tests/check_reference.py
	python3 tests/check_lock_map.py

# core and divider layouts from the kit's device generators, each in its own Magic run
# The divider's script draws the core again before the buffer. Magic exits 0 even when a script fails, so check the GDS.
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
layout:
	rm -f build/layout/ilfd_core.gds build/layout/ilfd.gds build/layout/ilfd.lef
	mkdir -p build/layout
	$(MAGIC) layout/ilfd_core.tcl </dev/null >build/layout/magic_core.log 2>&1 || true
	$(MAGIC) layout/ilfd.tcl </dev/null >build/layout/magic.log 2>&1 || true
	grep -h -E '^ilfd(_core)?:|rror' build/layout/magic_core.log build/layout/magic.log || true
	test -s build/layout/ilfd_core.gds || { tail -n 5 build/layout/magic_core.log; exit 1; }
	test -s build/layout/ilfd.gds -a -s build/layout/ilfd.lef || { tail -n 5 build/layout/magic.log; exit 1; }

# picture of the built layout for the documents
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ilfd.gds doc/ilfd_layout.png

# the whole sign-off
signoff:
	signoff run $(CONFIG) -j $(JOBS)

# what CI runs
test:
	bash tests/run_all.sh

# transistor lock edges at 400 and 150 mVpp, with the trim, at every corner, without the model (outside CI)
# Each edges run starts six searches side by side, so two corners run at a time.
risk:
	signoff sim $(CONFIG) edges --corner $(CORNERS) --at edge_vpp=0.4,0.15 --at edge_model=0 -j 2 --out $(RISK)

# free-running frequency at every code, at every corner
bank:
	signoff sim $(CONFIG) bank --corner $(CORNERS) --out $(BANK)

# sink current, its headroom, the pin voltage and the gate swing at the trimmed code, at every corner, and the
# ibias pin at ss_cold with the reference 20% high (schematic)
operating:
	signoff sim $(CONFIG) operating --corner $(CORNERS) --schematic --out build/operating
	signoff sim $(CONFIG) operating --corner ss_cold --at ibias_source=24u --schematic --out build/operating_24u

# the core sink's current over 30 fixed-seed mismatch samples at ff_cold, whose sigma signoff prints (schematic)
mirror:
	signoff sim $(CONFIG) operating --corner ff_cold --samples 30 --schematic -j $(JOBS) --out build/mirror

# capacitance of the tail, tank and tail-gate nodes at the operating point at tt, extracted beside schematic (outside CI)
# Every other probed node and the injection pin are held at AC ground, so each figure is Im(Y)/omega of one node.
NODES := build/nodes
nodes:
	signoff sim $(CONFIG) nodes --corner tt --out $(NODES)/extracted
	signoff sim $(CONFIG) nodes --corner tt --schematic --out $(NODES)/schematic
	@printf '%-12s %14s %14s\n' node extracted_fF schematic_fF
	@for name in tail tankp tankn tail_gate; do \
	  extracted=$$(awk -v key=$${name}_ff '$$1 == key && $$2 == "=" { print $$3 }' $(NODES)/extracted/spec/nodes/tt/run.log); \
	  schematic=$$(awk -v key=$${name}_ff '$$1 == key && $$2 == "=" { print $$3 }' $(NODES)/schematic/spec/nodes/tt/run.log); \
	  test -n "$$extracted" -a -n "$$schematic" || { echo "nodes: no figure for $$name"; exit 1; }; \
	  printf '%-12s %14.1f %14.1f\n' $$name $$extracted $$schematic; \
	  awk -v a=$$extracted -v b=$$schematic 'BEGIN { exit !(a > 0 && b > 0) }' || { echo "nodes: $$name is missing from a netlist"; exit 1; }; \
	done

# lock and sensitivity cases, at the trimmed code, on dies whose fixed MIM puts f0 half a step above and below 1.60 GHz, at every corner (outside CI)
# The bench runs its two dies side by side, so one corner runs at a time.
between:
	signoff sim $(CONFIG) between --corner $(CORNERS) -j 1 --out build/between

# operating, bank, startup, divide and stress at the crossings of bench/crossings.toml on the schematic, then lock and
# startup on the extracted divider at five of them; CI never names them (outside CI)
crossings:
	signoff sim bench/crossings.toml operating bank startup divide stress --corner $(CROSSINGS) --schematic -j 2 --out build/crossings
	signoff sim bench/crossings.toml lock startup --corner $(CROSSINGS_DRAWN) --samples 0 -j $(JOBS) --out build/crossings_drawn

# lock bench, nominal and on fixed-seed mismatch samples 1 to 10, at ss_hot and ff_cold (outside CI)
mismatch:
	signoff sim $(CONFIG) lock --corner $(MISMATCH_CORNERS) --samples $(SAMPLES) -j 2 --out build/mismatch

# model testbench on the test parameters, a short harness run, then a missing and a malformed
# parameter file, which must stop the build and the testbench
model-test:
	mkdir -p build/model
	iverilog -g2012 -DILFD_PARAMS='"$(MODEL_PARAMS)"' -o build/model/tb.vvp $(MODEL) tests/model/tb_ilfd_model.sv
	vvp -n build/model/tb.vvp
	iverilog -g2012 -DILFD_PARAMS='"$(MODEL_PARAMS)"' -o build/model/run.vvp $(MODEL) model/ilfd_model_run.sv
	vvp -n build/model/run.vvp +freq_hz=3.2e9 +vpp=0.4 +code=3 +stop_ns=100 >build/model/run.txt
	grep -c '^cross ' build/model/run.txt
	tail -n 1 build/model/run.txt | grep -qx done
	@echo "PASS harness: a 100 ns run prints its crossings and ends in done"
	! iverilog -g2012 -DILFD_PARAMS='"build/model/no_such_params.svh"' -o build/model/missing.vvp $(MODEL) tests/model/tb_ilfd_model.sv
	@echo "PASS missing parameter file: the build stops"
	iverilog -g2012 -DILFD_PARAMS='"tests/model/model_params_missing_k.svh"' -o build/model/malformed.vvp $(MODEL) tests/model/tb_ilfd_model.sv
	! vvp -n build/model/malformed.vvp
	@echo "PASS malformed parameter file: the testbench exits non-zero"

# model parameters at every corner from the extracted divider, every code, into model/params (outside CI)
params:
	signoff sim $(CONFIG) model --corner $(CORNERS) --at model_codes=8 -j 4 --out build/params
	mkdir -p model/params
	for corner in $$(echo $(CORNERS) | tr , ' '); do \
	  cp build/params/spec/model/$${corner}_model_codes_8.0/ilfd_params_$$corner.svh model/params/ || exit 1; \
	done

# lock-in map of the model at every corner, from the committed parameters and the code that the bank run trims to
map:
	for corner in $$(echo $(CORNERS) | tr , ' '); do \
	  echo "map: $$corner"; \
	  python3 model/lock_map.py --params model/params/ilfd_params_$$corner.svh \
	    --bank $(BANK)/spec/bank/$$corner/run.log --out $(MAPS)/$$corner || exit 1; \
	done

# runs that the datasheet's plots are drawn from, on the extracted divider (outside CI)
plot-runs: bank map
	signoff sim $(CONFIG) startup_wave locked_wave --corner tt -j 2 --out $(WAVES)
	signoff sim $(CONFIG) duty --corner tt --samples 30 -j $(JOBS) --out $(DUTY)
	@# lock_range misses at 250 mVpp, which signoff sim reports in its exit status; the plots fail on a missing figure
	signoff sim $(CONFIG) edges --corner tt --at edge_vpp=0.25 --at edge_model=0 --out $(MAP_EDGES) || true

# the datasheet's plots, with the transistor edges of every edges run found under RISK and MAP_EDGES
# It needs matplotlib, which CI does not install (python3 -m pip install matplotlib, or PLOT_PYTHON=a venv's python).
# Set WAVES or DUTY empty to leave out the start-up or locked-output plot.
EDGES_LOGS = $(wildcard $(RISK)/spec/edges/*/command.log $(MAP_EDGES)/spec/edges/*/command.log)
plots:
	$(PLOT_PYTHON) doc/plot_datasheet.py --bank $(BANK)/spec/bank --maps $(MAPS) --edges $(EDGES_LOGS) \
	  $(if $(WAVES),--startup $(WAVES)/spec/startup_wave/tt) \
	  $(if $(and $(WAVES),$(DUTY)),--locked $(WAVES)/spec/locked_wave/tt --duty $(DUTY)/spec/duty) --out doc

# the model, built from the schematic's block runs at tt, must lock 3.10, 3.20 and 3.30 GHz
model-lock:
	mkdir -p build
	signoff sim $(CONFIG) model --corner tt --schematic --out build/model_lock >build/model_lock.txt 2>&1; status=$$?; \
	  cat build/model_lock.txt; test $$status -eq 0
	@awk '/model_drift_3g10_deg *=/ { v = $$NF } END { \
	  if (v == "") { print "model-lock: no model drift at 3.10 GHz was printed"; exit 1 } \
	  if (v + 0 >= 10) { print "model-lock: the model does not lock 3.10 GHz (drift " v " deg)"; exit 1 } \
	  print "model-lock: the model locks 3.10 GHz (drift " v " deg)" }' build/model_lock/spec/model/tt/command.log

# least power of the static CML reference divider at every corner and on mismatch samples at ss_hot (outside CI)
# It takes about 27 minutes, 14 runs of about 4 minutes each with two at a time. The reference and its
# bench live in their own configuration, which CI never runs.
reference:
	mkdir -p $(REFERENCE)
	@echo "reference: corners $(CORNERS), log in $(REFERENCE)/corners.log"
	signoff sim bench/reference/reference.toml reference --corner $(CORNERS) -j 2 --out $(REFERENCE)/corners >$(REFERENCE)/corners.log 2>&1 || \
	  { tail -n 20 $(REFERENCE)/corners.log; exit 1; }
	@echo "reference: $(REFERENCE_SAMPLES) mismatch samples at ss_hot, log in $(REFERENCE)/mismatch.log"
	signoff sim bench/reference/reference.toml reference --corner ss_hot --samples $(REFERENCE_SAMPLES) -j 2 --out $(REFERENCE)/mismatch \
	  >$(REFERENCE)/mismatch.log 2>&1 || { tail -n 20 $(REFERENCE)/mismatch.log; exit 1; }
	python3 bench/reference/least_power.py --corners $(REFERENCE)/corners/spec/reference --names $(CORNERS) \
	  --mismatch $(REFERENCE)/mismatch/spec/reference

# power, least locked swing and start-up against the bias reference, and power and swing against the
# injection amplitude, at every corner on the extracted divider (outside CI). 12 lock runs, 12 start-up runs
# and 20 drive runs, about 30 minutes with eight at a time; the tables print, and the plots need matplotlib
# (PLOT_PYTHON).
SWEEPS ?= build/sweeps
sweeps:
	signoff sim $(CONFIG) lock --corner $(CORNERS) --at ibias_source=16u,20u,24u --samples 0 -j $(JOBS) --out $(SWEEPS)/bias || true
	signoff sim $(CONFIG) startup --corner $(CORNERS) --at ibias_source=16u,20u,24u -j $(JOBS) --out $(SWEEPS)/startup || true
	signoff sim $(CONFIG) drive --corner $(CORNERS) --at drive_vpp=0.15,0.25,0.4,0.6,0.8 -j $(JOBS) --out $(SWEEPS)/drive || true
	python3 doc/sweeps.py --bias $(SWEEPS)/bias --startup $(SWEEPS)/startup --drive $(SWEEPS)/drive

sweep-plots:
	$(PLOT_PYTHON) doc/sweeps.py --bias $(SWEEPS)/bias --startup $(SWEEPS)/startup --drive $(SWEEPS)/drive --plots doc

# the stress bench at ff_cold at rising amplitude, and the largest amplitude that keeps every device
# within 1.95 V, the datasheet's absolute maximum rating (outside CI, 8 runs, about 5 minutes)
# signoff sim exits non-zero where a run misses a row, which the higher amplitudes and the bias
# sweep's ends are run to find; doc/sweeps.py then fails on any run that printed no figure.
# The lock bench carries a row on mismatch samples, so signoff sim is told --samples 0 wherever it runs
# the lock bench for nominal dice alone.
RATING_VPP := 0.4,0.6,0.8,0.85,0.9,0.95,1.0,1.2
rating:
	signoff sim $(CONFIG) stress --corner ff_cold --at stress_vpp=$(RATING_VPP) -j $(JOBS) --out build/rating || true
	python3 doc/sweeps.py --stress build/rating

# supply step and droop, relock after a gap in the injection, and the phase noise estimate, at every corner on the extracted divider (outside CI)
# The noise bench takes each corner's lock window from the 400 mVpp edges runs of make risk, or of the folder in EDGES_RUN.
# Two runs at a time, the twelve take about 16 minutes (32 minutes of ngspice time).
EDGES_RUN ?= build/risk
datasheet-runs:
	NOISE_EDGES=$(abspath $(EDGES_RUN)) signoff sim $(CONFIG) supply_step relock noise --corner $(CORNERS) -j 2 --out build/datasheet

clean:
	rm -rf build
