# InilockDivider benches

Every bench is a plain ngspice deck in `bench/` except `edges`, `between`, `model`, `stress` and `noise`,
which are Python command benches. signoff/ilfd.toml lists them all and simulates the drawn divider
(build/layout/ilfd.gds, core and buffer) as Magic extracts it, flat, with the capacitance of every wire.
signoff maps a probe written with the schematic's path, such as `v(xdut.xcore.tail)`, onto the extracted
net (`xdut.xcore_tail`). The command benches write their own decks, so they find the devices they need
in the netlist text and accept the schematic, the extracted core and the extracted divider alike.

## Fixture and measurement include

Each deck includes `bench/ilfd_fixture.inc` (supply, 20 uA bias, 1 kohm code pins, the 100 ohm injection
source, the seed and the 30 fF loads) and `bench/ilfd_measure.inc`, which runs the stages and includes the
binary trim (`bench/ilfd_trim.inc`) and the locked-run measurements (`bench/ilfd_locked.inc`).

The trim kicks the tank for each code it tries, checks that the amplitude has settled within 5%, and keeps
the nearer of the two codes that bracket 1.60 GHz. It also prints the bank step at the trimmed code
(trim_step_pct): the f0 difference of the two codes that bracket 1.60 GHz as a share of 1.60 GHz, or the
step to the inner neighbour when the trim stops at code 0 or 7. A die exactly between two codes then has a
residual of half the step.

A locked run lasts 300 ns, and its drift is the spread of the output phase against half the injection
phase over the last 101 rising crossings. A 12 ns run with the tank kicked gives the first guess of the
injection scale. A locked run whose pin lies outside 1.000 to 1.010 of the stated amplitude is rescaled by
its own ratio (aiming 0.3% high) and rerun, at most twice, and its figures fail only if it is still
outside. Every run prints its pin amplitude and rerun count. The divide bench advances the injection by
half an input period at 150 ns and fails its drift unless the output moves by 90 +- 10 degrees, modulo
180, which it prints as `follow_deg`.

Every transient takes a 5 ps step with the largest step set to the same value, because ngspice otherwise
caps every step at the output step. The step sets how slow the trapezoidal rule runs the tank, about
(2 pi f0 h)^2 / 12. On the extracted core at tt the trimmed f0 read 1.59947, 1.59912, 1.59812 and
1.59409 GHz at 2, 5, 10 and 20 ps, so 5 ps keeps the edges within 0.7 MHz of 2 ps.

## Edges and the shifted window

The edges bench finds each lock edge from a bracket of 384 MHz that starts at 3.20 GHz, testing three
frequencies a step side by side, so that four serial steps close it to 2 MHz. The first step includes the
bracket's outer end, and a bracket whose outer end still locks is widened, at most twice. The first point
from the inside that fails to lock becomes the new outer end, so a lock island beyond it never counts.

The bench shifts each edge by 3.20 GHz times the residual (a positive residual lowers the shifted edges)
and prints the clearance of the shifted window beyond the goal widened by half the step at the input
(1.60 GHz times the step). The goal is 3.10 to 3.30 GHz from 400 mVpp and 3.20 GHz below it, and a positive
clearance meets it.

| Figure | Meaning |
|---|---|
| step_pct | bank step at the trimmed code, % of 1.60 GHz |
| low_shifted_ghz, high_shifted_ghz | lock edges shifted to zero residual |
| goal_low_ghz, goal_high_ghz | the goal's ends, widened by half the step |
| low_clear_mhz, high_clear_mhz | goal_low less low_shifted, and high_shifted less goal_high |

At tt the bench then builds the model from its own block runs and prints the model's edges beside the
transistors' (model_low_err_mhz and model_high_err_mhz). With `--at edge_model=0` it leaves the model
out, which `make risk` uses.

## Dies between two codes

The between bench trims once, then scales W and L of the bank's fixed MIMs (those that join tankp and
tankn) in its own copy of the netlist. A few kicked free-running runs at the trimmed code find the plate
area, as a share of the drawn one, that puts f0 within 0.1% of 1.60 GHz times (1 + step/2) for the plus
die and (1 - step/2) for the minus die. With the code held, each die then runs the lock bench's three
frequencies at 400 mVpp and the sensitivity bench's 3.20 GHz at 150 mVpp. It prints each die's scale, f0,
residual and drifts, such as plus_drift_3g10_deg and minus_drift_150mv_deg. The product has no switch for
this, because a die between the MIM corners cannot be had from the kit's parameters in ngspice.

## Device voltages and power by block

The stress bench (bench/stress.py) reads every MOSFET of the netlist under test and sorts it into a group
by the nets on its terminals: pair, tail (the injection device, from the tail node to the sink node),
bank switches, their bias inverters, buffer, mirror (the reference, the core sink, the buffer sink and
their cascodes), and every other device (the dummies of the pair, the mirror row and the buffer). After the trim
it runs one locked run at 3.20 GHz and 400 mVpp and prints each group's largest gate-drain, gate-source
and drain-source voltage over the run, and the largest of the three as the group's figure (for example
`switch_v`). A group that is empty or a run that does not lock prints 1000 V. Its rows in
signoff/ilfd.toml hold every group at 1.95 V, the kit's range for its 1.8 V devices, at every corner.

The same run gives the supply power by block over its last 100 ns, as the lock bench takes power_mw.
The core is the current in the two tank inductors times vdd, the bias is the 20 uA reference's power, and
the buffer is the sum of its pair's drain currents times vdd. What the total leaves is the bank's switch
bias with every leakage. The split is refused if its total and the run's power_mw differ by more than
0.2%, and a refused split is printed without failing the voltage rows.

The pin amplitude of the run is 400 mVpp unless signoff passes stress_vpp (`--at stress_vpp=0.8`), which
the bench refuses when it is not a number between 0 and 4 Vpp. `make rating` runs it at ff_cold from 400
to 1200 mVpp, and doc/sweeps.py takes the absolute maximum rating as the last amplitude, in rising order,
at and below which every run locked and kept every group within 1.95 V.

## Source ripple

The ripple bench (bench/ripple.sp) runs the lock bench's 3.20 GHz case at 400 mVpp with the include's
ripple measure on: over the drift window, 100 output cycles and so 200 input cycles, it takes the
component at the injection frequency of two saved nodes by trapezoids and prints the first's amplitude as
a share of the second's. Here they are the injection device's source (the sink node) and its gate, and
the share is the part of the 2f0 drive that the source MIM loses to degeneration. A run that does not
lock prints 1000%. The project's row source_ripple holds it to 5% at ff_cold, where cap low gives the MIM
its least capacitance.

## Operating point and mirror

The operating bench trims, then solves the operating point at the trimmed code and prints the sink's
current, its drain voltage and its margin over Vdsat, the injection device's overdrive, the pair's gm,
the ibias pin and the buffer's sink node. A 20 ns run then gives the ratio of the injection gate's swing to
the pin's. It reads device currents, so `make operating` runs it on the schematic, at every corner and
again at ss_cold with the reference at 24 uA. `make mirror` runs it on 30 fixed-seed mismatch samples at
ff_cold, where signoff prints the sigma of the sink's current.

## Sweeps of the bias reference and the drive

`make sweeps` runs the lock and startup benches with the bias reference at 16, 20 and 24 uA (`--at
ibias_source=...`, which the fixture's reference source and the trim's current scale both read) and the drive bench
(bench/drive.sp) at 150 to 800 mVpp (`--at drive_vpp=...`). The drive bench is the lock bench's measurement
at 3.20 GHz alone, at the amplitude that its parameter gives. signoff appends the swept value as a last
`.param` line of the deck, and doc/sweeps.py reads it from there, with the figures from the run's log; a
run folder without its deck, its log or a figure stops the script. The lock bench carries a row on
mismatch samples, so the sweep passes `--samples 0`.

## Node capacitance

The nodes bench (`make nodes`) holds every probed node and the injection pin at AC ground through 1 F,
raises the inductors to 1 H, and drives one node at a time with 1 A at its frequency: the tail and the tail
gate at 3.20 GHz, the tank nodes at 1.60 GHz. Each figure is Im(I/V)/omega of that node at the operating
point at tt. A node that the netlist lacks reads -1.

## Supply step, relock and phase noise

`make datasheet-runs` runs three benches at every corner. The supply-step bench locks at 3.20 GHz and
400 mVpp, steps vdd up by 20 mV at 200 ns, then droops it by 90 mV for 10 ns at 350 ns, and prints the
output's phase move against fin/2. The relock bench stops the injection for 30 ns at 3.10 and at
3.30 GHz and prints the time to relock within 10 degrees, the lock state (0 or 180 degrees) and how far the
phase wandered in the gap.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench
(bench/noise.py) gives a linear estimate. At the trimmed code, with no injection, a .noise run takes
v(tankp, tankn) as output and a test current across the tank as input, so its input-referred noise at f0
is the noise current across the tank. An AC run through the same source gives the tank's capacitance and,
with the pair's -gm/2 added back, its loaded Rp and Q. The free-running phase noise is Leeson's
L(df) = 10 log10(i_n^2 / (A 4 pi C df)^2), with A the free-running amplitude. When locked, the divider's
own noise is suppressed to first order by (df / df_lock)^2, where df_lock is the output-referred
half-window of that corner's 400 mVpp edges run of `make risk` (or the folder in `EDGES_RUN`). The
bench stops if that run trimmed to another code.

## Static CML reference

bench/reference/cml_divider.sp is a static CML divide-by-2 (two latches with res_high_po loads) that the
datasheet compares with this divider. It is not part of the IP and lives in its own configuration,
bench/reference/reference.toml, which CI never runs. Its bench drives one clock pin with 400 mVpp from
100 ohm and loads each output with 30 fF. It sweeps the nominal tail from 40 to 100 uA in 5 uA steps and
counts a setting as dividing when the output follows fin/2 within 10 degrees with at least 300 mVpp, at
3.30 and at 3.10 GHz. bench/reference/least_power.py reads the least dividing power of each corner and of
each mismatch sample, and the least setting at which every sample divides.

## Known-answer decks and checks

The decks in `tests/cases/` run the include on synthetic waveforms: a set frequency offset (with the pin
amplitude through a 2:1 divider and a known supply power), a 40/60 wave, waves at twice and half the
frequency, three swings in both orders, a flat, a truncated, a garbled and a missing output, a trim whose
nearer code lies above, below or past the top of the bank, a dead tank, a known start-up envelope, a tank
that never starts and one still growing, and a seeded and an unseeded tank. A pin 0.5% low and one 1.5%
high in the first locked run are rescaled and pass, and a pin held 5% low fails after two reruns. A wave
that moves by half an input period with the injection passes, and a free-running wave, one that moves by
a quarter period and one that starts too late to measure before the step fail. Others give an uneven bank
whose step is taken between the bracketing codes, at code 0 and at code 7, the failing step of a dead
tank, and a free-running run at a preset code with a live and a dead tank. The stress cases give known
device voltages on nfets and pfets with drain and source either way round, pick the worst device in both
orders, and must fail on a garbled device list, an unknown device type or group, a pin held low and a
missing net. The ripple cases measure a 20 mV ripple against 400 mV (5%) with components at half and
three halves of the frequency to reject, the same nodes the other way round (2000%), a run that never
locks (1000%), and a missing node, which must stop ngspice. The node cases measure a known capacitance and fail on a missing tail node. A deck that
fails and is listed in signoff/pending under case/NAME is printed as a listed miss and does not fail CI;
a listed deck that passes fails, so that its row leaves the open items.

The Python checks run the command benches against stand-ins. `tests/check_edges.py` runs the edge search
against known lock windows, brackets that miss, one that never closes and lock islands, and checks the
shifted window for both signs of residual and for a missing or zero step. `tests/check_between.py` runs
the between bench against a stand-in tank, checks the MIM scaling in the schematic bank, the extracted
core and the extracted divider, and requires a bank with no fixed MIM, a missing step, a garbled residual
and an unsettled free run to stop the bench. `tests/check_model_params.py` checks the pair probe in the
three views. `tests/check_stress.py` checks the grouping of a flat, a hierarchical and a flat-divider
netlist and the power split on a known wave. `tests/check_noise.py`, `tests/check_reference.py` and
`tests/check_lock_map.py` check the noise estimate, the reference's least power and the lock map's code
on known inputs, and on garbled or missing inputs, which must fail. The noise sweep and the power wave that
`tests/check_noise.py` and `tests/check_stress.py` read are written by those checks at run time into a
temporary folder, from the values typed in each check, so that no simulator output is kept in the
project.

## CI time

CI runs the known-answer decks and checks, the model's testbench, `make layout`, and `signoff run` whole
on every configuration in signoff/ (before the sixth build, DRC and LVS of the divider ran through a
second configuration). On the fourth build it took 1546 s on 8 cores. The
drawn divider adds its DRC and LVS (about 10 s) and the buffer-load fault (about 5 s, one LVS match).
A clean-clone CI run of commit c0cbd09 (the drawn divider, 8 cores, one run a core) took 1632 s: tests
and layout about 95 s, the core's configuration 60 s, and the divider's 1476 s, of which the spec
benches took 1100 s and the four faults 375 s. In the spec benches the edges bench ran 684 s, from 417 s
in, once the 30 duty samples had started; signoff starts runs in the order of the rows, not of the
benches in the configuration. The faults share the run slots between them, so that the coupling fault
ran its four lock corners two at a time and alone took 370 s. With twice as many runs as cores, a faults
run of the same commit (`signoff run signoff/ilfd.toml --only faults -j 16`) ran the four corners at once
and ended the coupling fault in 230 s (that run was stopped after the coupling fault had ended, during
the clean spec run that `--only faults` adds), so CI now passes twice the core count to `signoff run`. A
clean-clone CI run of that change (commit 25b41b7, 8 cores) took 1389 s: tests and layout about 95 s, the
core's configuration 50 s, and the divider's 1245 s, of which the spec benches took 1040 s and the faults
205 s, with every row's figure as in the run of c0cbd09.

The sixth build added the drawn divider's own configuration and the ten lock samples at ff_cold of the
row power_mismatch_ff_cold. Run one after another as before, the clean-clone CI run of commit 112b509
(2026-12-24, 8 cores, empty HOME) took 1975 s: the divider's configuration 1767 s (spec benches 1578 s,
faults 188 s), the core's 48 s and the drawn divider's 49 s. The ten samples are ten more lock runs of
about 4 minutes of ngspice time each, and the edges bench, which signoff starts only after the 30 duty samples, then shared the
cores with them, from 525 s until the spec benches ended at 1578 s, alone for its last stretch with
cores to spare. CI
now starts all three configurations in the background once the layouts are drawn, and runs the checks and
the model's testbench beside them. The clean-clone CI run of that change (commit 8421830, 8 cores, empty
HOME) took 1623 s: the divider's configuration 1619 s (spec benches 1398 s, faults 219 s), the core's
170 s and the drawn divider's 168 s, all three beside the checks. It printed the same open row
(1.504 mW on sample 1) and stretch figures (10.0625% and 1.1272 mW) as the run of 112b509, whose other
per-row figures were not kept. The clean-clone CI run of commit 15a309e, which changed only documents,
took 1612 s and printed the same figure for every row at every corner as the run of 8421830. The targets of the
README that CI does not run take from a few minutes (`make nodes`, `make bank`) to about an hour
(`make risk`).

The seventh build, the class-C tail, adds the ripple bench (one locked run at ff_cold) and four
known-answer decks. The clean-clone CI run of commit cd6a877 (2026-12-25, 8 cores, empty HOME) took
1343 s: the divider's configuration 1340 s (spec benches 1170 s, faults 170 s), the core's 159 s and the
drawn divider's 160 s, all three beside the checks.
