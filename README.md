# InilockDivider

InilockDivider is a divide-by-2 tail-injection-locked prescaler for the clock PLL of a processor core, in
SKY130. It takes the PLL's 3.10 to 3.30 GHz LC VCO signal at one injection pin and gives the PLL's CML
divider chain a 1.55 to 1.65 GHz differential clock, at about 1.16 mW. It is meant to replace a CML
flip-flop divider that takes most of the divider current and misses timing when slow and hot. Note that a
static CML divider sized in this kit to the same drive and load divides the band at about a quarter of
this power on the schematic, and the datasheet (doc/datasheet.md) compares the two.

The core is an NMOS cross-coupled LC oscillator at 1.60 GHz whose tail transistor is also the injection
device. The 2f0 voltage on the tail gate becomes a 2f0 tail current, which the switching pair mixes down to
f0, where it pulls the oscillator into lock. The tank capacitance is explicit cap_mim_m3_1, and a 3-bit
binary switched-MIM bank centres the free-running frequency at each corner. A 10 kohm resistor across the
tank lowers its Q, which widens the lock window enough that a die whose MIM falls between two codes
still locks the whole band. A small CML buffer loads the tank lightly and drives the next stage.

```
   vdd ──L 8 nH──┐                     ┌──L 8 nH── vdd      (tank_inductor, Q = 10, off chip of the core)
               tankp ──────────────── tankn
                 │  ilfd_bank: fixed MIM + 10 kohm + 3 switched MIM bits ◄── code2..code0
                 │  ilfd_pair: cross-coupled nfet_01v8
                 │           │ tail                    tankp/tankn ──► ilfd_buffer ──► outp/outn (30 fF each)
  inj ──► ilfd_inject: Cc ─► tail nfet_01v8 ◄─ res_high_po ◄─ vtail                       ▲ ibuf
ibias ──► ilfd_bias: NMOS cascode mirror ──────────────────► vtail, ibuf ─────────────────┘
```

## Results

Every figure below is from the extracted core: the drawn core's transistors with the capacitance that
Magic extracts, under the schematic buffer with its estimated wire loads. They come from the clean-clone
CI run of commit 899df0f on 2026-12-24 (`bash .ci/run` with an empty HOME, which runs `signoff run` on
signoff/ilfd_core.toml and signoff/ilfd.toml). That run ended SIGNOFF PASS for the core and SIGNOFF PASS
for the divider, with the three planted faults caught, and closed on 101 passed, 0 failed in 1546 s. An
earlier run of commit 1e2dd8e gave every figure the same, but closed on 1 failed, because the known-answer
deck seeded_start failed before `signoff/pending` listed it as a miss. signoff's own table labels these
rows "on the schematic", because the buffer is still a schematic; the core in them is the extracted one. The datasheet is doc/datasheet.md.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| divide_typical, drift at 3.20 GHz, 400 mVpp | at most 10 deg | 0.00004 | | | | met, extracted |
| lock_3g10, drift | at most 10 deg | 0.005 | 0.005 | 0.005 | 0.006 | met, extracted |
| lock_3g20, drift | at most 10 deg | 0.00002 | 0.0001 | 0.001 | 0.00000003 | met, extracted |
| lock_3g30, drift | at most 10 deg | 0.007 | 0.004 | 0.010 | 0.003 | met, extracted |
| lock_150mv, drift at 3.20 GHz, 150 mVpp | at most 10 deg | 0.00005 | 0.0003 | 0.001 | 0.0000002 | met, extracted |
| startup of the divider, t90 from the supply ramp | at most 100 ns | 47.2 | 61.9 | 52.5 | 21.4 | met, extracted |
| startup of the core alone (signoff/ilfd_core.toml) | at most 100 ns | 47.2 | 61.9 | 52.5 | 21.4 | met, extracted |
| swing, smallest locked output | at least 300 mVpp | 382 | 394 | 416 | 356 | met, extracted |
| duty, 30 mismatch samples at tt | 44 to 56% | 48.7 to 50.8 | | | | met, extracted |
| power at tt | at most 1.44 mW | 1.16 | | | | met, extracted |
| power_corners | at most 1.5 mW | 1.16 | 0.98 | 1.18 | 1.42 | met, extracted |
| model_edge_low, model lower edge against the transistors' | at most 25 MHz | 6.19 | | | | met, extracted and model |
| model_edge_high, model upper edge against the transistors' | at most 25 MHz | 6.06 | | | | met, extracted and model |
| lock_range (stretch) | at least 10% | 10.06 | | | | met, extracted |
| power_stretch (stretch) | at most 0.7 mW | 1.16 | | | | missed, extracted |

The device-voltage rows of signoff/ilfd.toml hold the largest gate-drain, gate-source or drain-source
voltage of each device group over a locked run at 3.20 GHz and 400 mVpp to the kit's 1.95 V, at every
corner. They are the project's own rows, not the specification's.

| Group (V) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pair | 0.97 | 0.96 | 1.04 | 0.97 |
| tail | 1.33 | 1.20 | 1.21 | 1.51 |
| bank switches | 1.57 | 1.14 | 1.21 | 1.66 |
| bias inverters | 1.51 | 0.89 | 0.91 | 1.61 |
| buffer | 1.23 | 1.24 | 1.27 | 1.23 |
| mirror and cascodes | 0.85 | 0.85 | 0.92 | 1.00 |
| other devices (dummies) | 1.33 | 1.20 | 1.21 | 1.51 |

The trim keeps code 3 at tt (-0.05%), code 0 at ss_hot (-0.07%) and at ss_cold (+0.24%), and code 7 at
ff_cold (+0.09%). `make risk` on the extracted core shows every corner's 400 mVpp window, shifted to
zero residual, reaching half the local step beyond 3.10 and 3.30 GHz, ss_hot by 7 MHz each side, and
`make between` holds both dies that fall half a step from their code. The open items in
`signoff/pending` are the common-source node (162 fF against a 0.15 pF budget), one mismatch sample's
power at ff_cold from the third build, the seeded_start deck and the power stretch row. The design notes
give the windows, the dies between codes, the crossings and the attempts.

## Using it

You need the tools below on PATH, and `PDK_ROOT` set to the folder that holds sky130A.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| signoff | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| Python 3 | the edges, between, model and stress benches, and the known-answer decks |
| Magic, Netgen, KLayout | the core layout, its DRC, LVS and extraction, and its picture (KLayout's Python module) |
| make, patch | the targets below, and the planted faults |

Two commands do everything on a fresh machine.

| Command | What it does |
|---|---|
| `make sim` | runs the trimmed divide at tt and prints drift, trim code, f0, swing and power |
| `make test` | runs what CI runs: the known-answer decks, `make layout`, `signoff run` whole on the core and on the divider, the open items, and a closing count |

The targets below run what is too long for CI or has no row of its own. CI runs none of them, and the
design notes keep their results.

| Target | What it runs |
|---|---|
| `make risk` | edges at 400 and 150 mVpp at every corner, without the model's block runs: both lock edges found to 2 MHz, and the window shifted to zero residual with its clearance beyond the goal |
| `make bank` | the free-running frequency at every code and corner |
| `make operating` | the tail bias, gate swing and headroom at the trimmed code, at every corner |
| `make between` | the lock and sensitivity cases at every corner on two dies whose fixed MIM puts the trimmed code half a step above and below 1.60 GHz |
| `make crossings` | operating, bank, startup, divide and stress at the seven crossings in `bench/crossings.toml`, one of them at 1.89 V with a bank bit off |
| `make nodes` | the capacitance of the common-source node, the tank nodes and the tail gate at the operating point, extracted beside schematic |
| `make mismatch` | the lock bench, nominal and on mismatch samples 1 to 10, at ss_hot and ff_cold |
| `make layout` | draws the core into build/layout/ilfd_core.gds (CI runs it too) |
| `make layout-png` | redraws doc/ilfd_core_layout.png from that GDS |
| `make model-test`, `make model-lock` | the model's testbench in Icarus (CI runs it too), and the model from the schematic's block runs at tt, which must lock 3.10 GHz |
| `make params` | the model's parameter files, model/params, from the extracted core at every corner and code |
| `make reference`, `make datasheet-runs` | the static CML reference divider, and the supply-step, relock and noise benches, for the datasheet |
| `make map` | the model's lock-in map at tt into build/map, from an edges run's parameters (`MAP_RUN=folder` or `MAP_PARAMS=file`) |
| `make plot-runs`, `make plots` | the runs that the datasheet's plots are drawn from, and the plots themselves (doc/plot_datasheet.py, which needs matplotlib) |

`signoff run` notes the `bank`, `operating`, `between` and `nodes` benches as not run, because no row uses them.
`make cases` runs the known-answer decks alone. You can narrow the three newest targets from the command
line, for example `make between CORNERS=tt`, `make crossings CROSSINGS=ff_hot_nominal` or
`make mismatch MISMATCH_CORNERS=ss_hot SAMPLES=2` (signoff takes no single sample).

While you design, `signoff sim signoff/ilfd.toml BENCH --corner tt` runs one bench at one corner.
`signoff run signoff/ilfd.toml` prints SIGNOFF OPEN while any item is open, and every open item is in
`signoff/pending` with its reason. Parts not built yet are listed there too, under keys with no colon.

## Pins

| Pin | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inj | input | 150 to 400 mVpp sine at 3.10 to 3.30 GHz from 100 ohm, DC-blocked inside |
| ibias | input | 20 uA sunk from the PLL's bias; the pin sits near 1.0 V at tt |
| code2..code0 | input, static | 0 or vdd; a higher code adds capacitance and lowers f0 |
| tankp, tankn | inout | tank nodes at vdd DC, each to its 8 nH inductor |
| outp, outn | output | CML, at least 300 mVpp differential into 30 fF a side |

## Blocks

Each block is one hand-written SPICE subcircuit in `circuit/`. The level `ilfd_core` holds only instances,
because LVS compares it with the drawn core, and `ilfd` holds the core, the buffer and the buffer's
estimated wire loads.

| Cell | File | Contents |
|---|---|---|
| ilfd_pair | circuit/ilfd_pair.sp | cross-coupled nfet_01v8, 64 um in 8 fingers of 8 um at L 0.15 um, and an end dummy each side held off |
| ilfd_inject | circuit/ilfd_inject.sp | 48 um tail nfet_01v8, 0.6 pF coupling MIM, 5 kohm res_high_po gate resistor |
| ilfd_bias | circuit/ilfd_bias.sp | low-voltage NMOS cascode mirror with a resistor-set cascode, 0.6 pF vtail capacitor to vdd, 0.10 mA buffer sink |
| ilfd_bank | circuit/ilfd_bank.sp | 0.85 pF a side fixed MIM, a 10 kohm res_high_po across the tank, three binary switched bits of 47 fF units, and a res_high_po divider whose mid node (about half the supply) holds an off branch and whose low node (about 0.35 V) holds an on branch, through a CMOS inverter a bit |
| ilfd_buffer | circuit/ilfd_buffer.sp | NMOS CML pair, 2 um by 0.25 um, 2 kohm res_high_po loads (not drawn) |
| ilfd_core | circuit/ilfd_core.sp | the four core blocks |
| ilfd | circuit/ilfd.sp | top level: core, buffer and the buffer's wire loads |
| tank_inductor | circuit/tank_inductor.sp | 8 nH with 8.04 ohm a side, uncoupled, outside the core |

## Layout

The core is drawn by layout/ilfd_core.tcl, a Magic script that places the kit's device generators and
wires them with plain boxes and vias. `make layout` runs it into build/layout/ilfd_core.gds, and
`make layout-png` redraws the picture below from that GDS. Every device size is a variable at the top of
the script, so a resized bank unit, switch, fixed MIM or pair needs only those variables and the matching
schematic. The script stops with a message for a size that its drawing cannot follow, such as a pair
finger count that is not a multiple of 4. The cell is 44.5 um by 149.3 um.

signoff/ilfd_core.toml judges the core alone: DRC in the kit's KLayout deck and in Magic's full rules,
LVS in Netgen against circuit/ilfd_core.sp and its four blocks, extraction of capacitance into
build/extracted/ilfd_core.spice, the planted fault of a pair drain on the wrong tank node, and the
start-up row, whose bench `core_startup` runs bench/startup.sp on the extracted core with its inductors
and the schematic buffer as load. signoff/ilfd.toml simulates the same extracted core in every bench.

From the bottom, the core holds the coupling and vtail MIMs, the two cascodes with the gate and cascode
resistors, the buffer sink, the tail and reference row, the pair, the fixed MIMs, the seven unit pairs of
the bank, the tank resistor on the axis, the branch bias resistors with the divider beside them, and the
inverters, whose three pfet pull-ups share one n-well. The pair is one row of 16 fingers of 8 um in an
ABBA pattern, in which each drain is shared by two fingers of one device and each source by the two
devices, with a dummy at each end whose gate and outer column go to the guard ring. The tank columns are
contacted at the top of the fingers and the tail columns at the bottom, so that tail and tank metal never
run side by side, and two drops join the tail strap to the tail device. The reference's four
fingers sit between the two halves of the tail in one row of 1.2 um fingers, with a dummy at each end,
and the buffer sink lies below them. Guard rings of substrate taps surround every nfet. The tank nodes
run on metal 4 through the top plates of the MIM columns on either side of the axis, and each bank switch
sits on the axis between its two units. The ports are labelled on metal as follows.

| Port | Metal | Place |
|---|---|---|
| tankp, tankn | met4 | the left and right tank straps, beside the pair |
| inj | met4 | top plate of the coupling MIM, bottom left |
| ibias | met3 | beside the cascode resistor, bottom right |
| ibuf | met2 | left of the sink cascode |
| code0, code1, code2 | met3 | top edge |
| vdd, vss | met3 | the right and left trunks, top |

![Core layout](doc/ilfd_core_layout.png)

## Changes from the published divider

The thesis divider (0.18 um, measured at 12% of 6.4 GHz) is carried over at half its frequency for the
kit's speed. The tank capacitance is explicit MIM rather than device parasitics, because the published
divider lost tank Q that way. The buffer uses small input devices, because output loading degraded that
design. A centring bank is added, because the kit's MIM corners alone move f0 by about 13% between ss_hot
and ff_cold.

## Model

model/ilfd_model.sv is a real-number SystemVerilog model for the PLL's simulations. It integrates
Adler's equation in its strong-injection form for psi = 2 phi_out - phi_inj, takes the injection as
clock edges with a real amplitude at the pin and the static code, and gives outp and outn edges and an
unlock flag. Its parameters (f0 at each code, the loaded Q and K at 150, 250 and 400 mVpp) are loaded
from an include written by bench/model_params.py from block runs at one corner. `make model-test` runs
its self-checking testbench in Icarus on typed-in test parameters (tests/cases/model_params_case.svh),
and `make model-lock` builds the model from the schematic's block runs at tt and fails unless it locks
3.10 GHz. The model's centre and K at each amplitude come from the lock window of forced-tank runs:
the core with its tank held to a sine, swept in amplitude and in the injection's phase, solved for the
amplitude and frequency at which it would sustain the tank. The edges bench builds the model from its
own runs of the extracted core and prints the model's edges beside the transistors' (model_low_err_mhz
and model_high_err_mhz). `make params` writes model/params/ilfd_params_CORNER.svh, one file a corner
from the extracted core at every code, for the PLL's own simulations; each file says that it is
generated. The design notes give the method and its three attempts.

| Port | Direction | Type |
|---|---|---|
| inj | input | logic, the VCO's clock edges |
| inj_vpp | input | real, the amplitude at the pin in Vpp |
| code | input | [2:0], static |
| outp, outn | output | logic |
| unlock | output | logic, high while the phase slips |

## Benches and CI

Every bench is a plain ngspice deck in `bench/` except `edges`, `between`, `model` and `stress`, Python command benches. Each deck includes
`bench/ilfd_fixture.inc` (supplies, 1 kohm code pins, the 100 ohm injection source, the seed and the
30 fF loads) and `bench/ilfd_measure.inc`, which runs the stages and includes the binary trim
(`bench/ilfd_trim.inc`) and the locked-run measurements (`bench/ilfd_locked.inc`). The trim
kicks the tank for each code it tries, checks that the amplitude has settled within 5%, and keeps the
nearer of the two codes that bracket 1.60 GHz. A locked run lasts 300 ns, and its drift is the spread of
the output phase against half the injection phase over the last 101 rising crossings.

A 12 ns run with the tank kicked gives the first guess of the injection scale. A locked run whose pin
lies outside 1.000 to 1.010 of the stated amplitude is rescaled by its own ratio (aiming 0.3% high) and
rerun, at most twice, and its figures fail only if it is still outside. Every run prints its pin
amplitude and rerun count, and the edges bench reruns such a run instead of counting it as unlocked. The
divide bench advances the injection by half an input period at 150 ns and fails its drift unless the
output moves by 90 +- 10 degrees, modulo 180, which it prints as `follow_deg`.

The trim also prints the bank step at the trimmed code (trim_step_pct). It is the f0 difference of the two
codes that bracket 1.60 GHz as a share of 1.60 GHz, or the step to the inner neighbour when the trim stops
at code 0 or 7. A die exactly between two codes then has a residual of half the step. The edges bench
shifts each edge by 3.20 GHz times the residual (a positive residual lowers the shifted edges) and prints
the clearance of the shifted window beyond the goal widened by half the step at the input
(1.60 GHz times the step). The goal is 3.10 to 3.30 GHz from 400 mVpp and 3.20 GHz below it, and a
positive clearance meets it.

| Figure | Meaning |
|---|---|
| step_pct | bank step at the trimmed code, % of 1.60 GHz |
| low_shifted_ghz, high_shifted_ghz | lock edges shifted to zero residual |
| goal_low_ghz, goal_high_ghz | the goal's ends, widened by half the step |
| low_clear_mhz, high_clear_mhz | goal_low less low_shifted, and high_shifted less goal_high |

The between bench trims once, then scales W and L of the bank's fixed MIMs (those that join tankp and
tankn) in its own copy of the netlist. A few kicked free-running runs at the trimmed code find the plate
area, as a share of the drawn one, that puts f0 within 0.1% of 1.60 GHz times (1 + step/2) for the plus
die and (1 - step/2) for the minus die. With the code held, each die then runs the lock bench's three
frequencies at 400 mVpp and the sensitivity bench's 3.20 GHz at 150 mVpp. It prints each die's scale, f0,
residual and drifts, such as plus_drift_3g10_deg and minus_drift_150mv_deg. The product has no switch for
this, because a die between the MIM corners cannot be had from the kit's parameters in ngspice.

The edges bench finds each edge from a bracket of 384 MHz that starts at 3.20 GHz, testing three
frequencies a step side by side, so that four serial steps close it to 2 MHz. The first step includes
the bracket's outer end, and a bracket whose outer end still locks is widened, at most twice. The first
point from the inside that fails to lock becomes the new outer end, so a lock island beyond it never
counts. With `--at edge_model=0` the bench leaves out the model's block runs, which `make risk` uses.

Every transient takes a 5 ps step with the largest step set to the same value, because ngspice
otherwise caps every step at the output step. The step sets how slow the trapezoidal rule runs the
tank, about (2 pi f0 h)^2 / 12. On the extracted core at tt the trimmed f0 read 1.59947, 1.59912,
1.59812 and 1.59409 GHz at 2, 5, 10 and 20 ps, so 5 ps keeps the edges within 0.7 MHz of 2 ps, and the
measurement include gives the whole comparison.

The stress bench (bench/stress.py) reads every MOSFET of the netlist under test, the extracted core or
the schematic, and sorts it into a group by the nets on its terminals: pair, tail, bank switches, their
bias inverters, buffer, mirror and cascodes, and every other device (the dummies). After the trim it
runs one locked run at 3.20 GHz and 400 mVpp and prints each group's largest gate-drain, gate-source and
drain-source voltage over the run, and the largest of the three as the group's figure (for example
`switch_v`). A group that is empty or a run that does not lock prints 1000 V. Its rows in
signoff/ilfd.toml hold every group at 1.95 V, the kit's range for its 1.8 V devices, at every corner.

The known-answer decks in `tests/cases/` run the include on synthetic waveforms: a set frequency offset
(with the pin amplitude through a 2:1 divider and a known supply power), a 40/60 wave, waves at twice and
half the frequency, three swings in both orders, a flat, a truncated, a garbled and a missing output, a
trim whose nearer code lies above, below or past the top of the bank, a dead tank, a known start-up
envelope, a tank that never starts and one still growing, and a seeded and an unseeded tank. A pin 0.5%
low and one 1.5% high in the first locked run are rescaled and pass, and a pin held 5% low fails after
two reruns. A wave that moves by half an input period with the injection passes, and a free-running wave,
one that moves by a quarter period and one that starts too late to measure before the step fail. Others give
an uneven bank whose step is taken between the bracketing codes, at code 0 and at code 7, the failing step
of a dead tank, and a free-running run at a preset code with a live and a dead tank.
The stress cases give known device voltages on nfets and pfets with drain and source either way round,
pick the worst device and run in both orders, and must fail on a garbled device list, an unknown device
type or group, a pin held low and a missing net; `tests/check_stress.py` checks the grouping of a flat
and a hierarchical netlist and the largest of the three voltages in both orders. The node cases measure
a known capacitance under both names of the tail gate and fail on a missing tail node.
`tests/check_edges.py` runs the edge search against stand-in lock windows (a known window in four steps, a bracket that misses on either side, one that never closes and a lock island on either side), a centre that does not
lock, a failed simulation and a garbled figure, runs the real locked run through ngspice on a synthetic pin
that is rescaled once and on one that stays low, and checks the shifted window and its clearances for a
positive and a negative residual (each with unequal clearances, in both orders), at 150 mVpp, and with a
missing residual, a missing step and a zero step, which must fail. `tests/check_between.py` runs the
between bench against a stand-in tank whose f0 follows the fixed MIMs' W and L in the written netlist,
with a lock window that the plus die misses at 3.10 GHz and the minus die at 3.30 GHz. It also checks the
netlist scaling in the schematic bank and in a flat extracted core, and that a bank with no fixed MIM, a missing step, a garbled residual, an unsettled
free run and a MIM that moves no f0 all stop the bench.

CI (`bash .ci/run` on a clean clone of commit 899df0f with an empty HOME, 8 cores, 2026-12-24) took
1546 s, inside its 30-minute aim. Of that, the known-answer decks, the checks and the model testbench
took about 117 s, `signoff run signoff/ilfd_core.toml` 63 s and `signoff run signoff/ilfd.toml` 1366 s,
of which the spec benches took 1038 s and the three planted faults 328 s. The spec benches run side by
side, so their wall times below, read from the run folders, overlap.

| Bench | Corners or samples | Wall time of one run | Started after the first deck |
|---|---|---|---|
| divide | tt | 84 s | 0 s |
| lock | every corner | 205 to 217 s | 0 s |
| sensitivity | every corner | 77 to 97 s | 0 to 77 s |
| startup | every corner | 44 to 67 s | 83 to 128 s |
| duty | 30 samples at tt | 66 to 96 s | 132 to 442 s |
| stress | every corner | 70 to 98 s | 452 to 483 s |
| edges | tt | 591 s | 447 s |

Every transient took 2 ps steps before the fourth build, and CI took 4191 s; the 5 ps step and the
three-point edge search brought it to 1546 s. The extracted core has 112 MOSFETs (109 nfet fingers, 3 pfets), 18 MIMs
and 38 resistor segments, where the schematic has 18 MOSFETs.
