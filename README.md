# InilockDivider

InilockDivider is a divide-by-2 tail-injection-locked prescaler for the clock PLL of a processor core, in
SKY130. It takes the PLL's 3.10 to 3.30 GHz LC VCO signal at one injection pin and gives the PLL's CML
divider chain a 1.55 to 1.65 GHz differential clock, at about 0.84 mW. It is meant to replace a CML
flip-flop divider that takes most of the divider current and misses timing when slow and hot. Note that a
static CML divider sized in this kit to the same drive and load divides the band at about a third of
this power on the schematic, and the datasheet (doc/datasheet.md) compares the two at every corner.

The core is an NMOS cross-coupled LC oscillator at 1.60 GHz whose tail transistor is also the injection
device. The tail is class-C: the injection device's source sits on a node held by a 4 pF MIM, and the bias
mirror sinks the core's 0.32 mA from that node, so the mean current is fixed and the 2f0 voltage on the
injection gate narrows the conduction into 2f0 current pulses. The switching pair mixes them down to f0,
where they pull the oscillator into lock. The power therefore hardly follows the drive, the corner or the
mirror's mismatch. The tank capacitance is explicit cap_mim_m3_1, and a 3-bit binary switched-MIM bank
centres the free-running frequency at each corner. A 2.5 kohm resistor across the tank lowers its Q, which
widens the lock window enough that a die whose MIM falls between two codes still locks the whole band. A
small CML buffer loads the tank lightly and drives the next stage. The inductors stay outside the drawn
divider.

```
   vdd ──L 8 nH──┐                     ┌──L 8 nH── vdd      (tank_inductor, Q = 10, outside the divider)
               tankp ──────────────── tankn
                 │  ilfd_bank: fixed MIM + 2.5 kohm + 3 switched MIM bits ◄── code2..code0
                 │  ilfd_pair: cross-coupled nfet_01v8
                 │           │ tail                    tankp/tankn ──► ilfd_buffer ──► outp/outn (30 fF each)
  inj ──► ilfd_inject: Cc ─► injection nfet_01v8 ◄─ res_high_po ◄─ ibias
                             │ sink ── 4 pF MIM to vss
ibias ──► ilfd_bias: NMOS mirror ──► core sink (0.32 mA), ibuf ───────────────────────────┘
```

## Results

Every figure below is from the extracted divider: the drawn core and buffer with the capacitance that
Magic extracts, simulated in ngspice 45 by `signoff run signoff/ilfd.toml` in the clean-clone CI run of
commit cd6a877 (2026-12-25, 8 cores, empty HOME). All three configurations ended SIGNOFF PASS: the
divider's rows met every binding row and caught its three planted faults, and the core and the drawn
divider passed DRC, LVS, extraction, their start-up rows and their layout faults. CI took 1343 s in all,
closing on 178 passed, 0 failed. doc/datasheet.md gives the other figures, each with its run.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| divide_typical, drift at 3.20 GHz, 400 mVpp | at most 10 deg | 0.0012 | | | | met |
| lock_3g10, drift | at most 10 deg | 0.0048 | 0.0051 | 0.0077 | 0.0040 | met |
| lock_3g20, drift | at most 10 deg | 0.0006 | 0.0013 | 0.0016 | 0.0002 | met |
| lock_3g30, drift | at most 10 deg | 0.010 | 0.011 | 0.011 | 0.0039 | met |
| lock_150mv, drift at 3.20 GHz, 150 mVpp | at most 10 deg | 0.0002 | 0.0011 | 0.011 | 0.000005 | met |
| startup, t90 from the supply ramp | at most 100 ns | 15.4 | 21.7 | 20.5 | 12.3 | met |
| swing, smallest locked output | at least 300 mVpp | 474 | 449 | 492 | 501 | met |
| duty, 30 mismatch samples at tt | 44 to 56% | 47.2 to 50.8 | | | | met |
| power at tt | at most 1.44 mW | 0.844 | | | | met |
| power_corners | at most 1.5 mW | 0.844 | 0.794 | 0.779 | 0.904 | met |
| model_edge_low, model_edge_high | at most 25 MHz | 9.9, 6.5 | | | | met (model against extracted) |
| lock_range (stretch) | at least 10% | 10.75 | | | | met |
| power_stretch (stretch) | at most 0.7 mW | 0.844 | | | | missed |
| largest device voltage of any group (project's own rows) | at most 1.95 V | 1.73 | 1.61 | 1.63 | 1.85 | met |
| power_mismatch_ff_cold, ten samples (project's own row) | at most 1.0 mW | | | | 0.878 to 0.946 | met |
| source_ripple, 2f0 on the injection source (project's own row) | at most 5% | | | | 4.14 | met |

The trim keeps code 3 at tt, 0 at ss_hot and ss_cold, and 7 at ff_cold. `make risk` on the extracted
divider (2026-12-25) shows every corner's 400 mVpp window, shifted to zero residual, reaching half the
local step beyond 3.10 and 3.30 GHz (ss_hot by 38.5 and 6.1 MHz), and `make between` holds both dies that
fall half a step from their code at every corner. The square-law tail of the sixth build drew 1.127 mW
at tt and 1.387 mW at ff_cold, with a power sigma of 0.097 mW over ten samples at ff_cold against the
class-C tail's 0.026 mW; the datasheet sets the two side by side. The open items in `signoff/pending`
are the common-source node (161 fF against a 0.15 pF budget) and the power stretch row. The datasheet
gives power, swing and start-up against the bias reference, power against the injection amplitude, and
an absolute maximum of 800 mVpp at the pin.

## Pins

| Pin | Direction | Level | Place in the layout |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | metal 3 trunks on the right and left edges, labelled at the top |
| inj | input | 150 to 400 mVpp sine at 3.10 to 3.30 GHz from 100 ohm, DC-blocked inside | metal 4, top plate of the coupling MIM, left, above the source MIM |
| ibias | input | 20 uA sunk from the PLL's bias; the pin sits near 1.0 V at tt and carries a 2 pF MIM to vdd inside | metal 3, right of the mirror |
| code2..code0 | input, static | 0 or vdd; a higher code adds capacitance and lowers f0 | metal 3, top edge, left of the axis |
| tankp, tankn | inout | tank nodes at vdd DC, each to its 8 nH inductor | metal 4 straps left and right of the axis |
| outp, outn | output | CML, at least 300 mVpp differential into 30 fF a side | metal 3, top edge, right and left of the axis |

`make layout` writes the divider's GDS and its LEF abstract, build/layout/ilfd.gds and build/layout/ilfd.lef:
the abstract gives the cell's size and these pins for the level above, and signoff/ilfd_drawn.toml checks it.

Set the code once per die to the one whose free-running output is nearest 1.60 GHz. The datasheet gives
the code that each corner trims to.

## Using it

You need the tools below on PATH, and `PDK_ROOT` set to the folder that holds sky130A.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| signoff | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| Python 3 | the command benches, the known-answer decks and their checks |
| Magic, Netgen, KLayout | the layouts, their DRC, LVS and extraction, and the layout picture (KLayout's Python module) |
| Icarus Verilog | the model's testbench |
| make, patch | the targets below, and the planted faults |

Two commands do everything on a fresh machine.

| Command | What it does |
|---|---|
| `make sim` | runs the trimmed divide at tt on the extracted divider and prints drift, trim code, f0, swing and power |
| `make test` | runs what CI runs: the known-answer decks and checks, the model's testbench, `make layout`, `signoff run` whole on each configuration in signoff/ (the core, the drawn divider and the divider's rows), the open items, and a closing count |

`signoff run signoff/ilfd.toml` prints SIGNOFF OPEN while an item is open, and every open item is in
`signoff/pending` with its reason. While you design, `signoff sim signoff/ilfd.toml BENCH --corner tt`
runs one bench at one corner. The targets below run what is too long for CI or has no row of its own.
CI runs none of them except `make layout` and `make model-test`, and the design notes keep their results.

| Target | What it runs |
|---|---|
| `make layout` | draws the core into build/layout/ilfd_core.gds and the divider into build/layout/ilfd.gds, with its LEF abstract build/layout/ilfd.lef |
| `make layout-png` | redraws doc/ilfd_layout.png from the divider's GDS |
| `make risk` | both lock edges at 400 and 150 mVpp at every corner, and each window shifted to zero residual with its clearance beyond the goal |
| `make between` | the lock and sensitivity cases at every corner on two dies whose fixed MIM puts the trimmed code half a step above and below 1.60 GHz |
| `make bank` | the free-running frequency at every code and corner |
| `make operating` | the sink's current and headroom, the ibias pin and the gate swing at the trimmed code, at every corner and at ss_cold with 24 uA (schematic) |
| `make mirror` | the core sink's current on 30 mismatch samples at ff_cold, with its sigma (schematic) |
| `make nodes` | the capacitance of the common-source node, the tank nodes and the tail gate, extracted beside schematic |
| `make crossings` | operating, bank, startup, divide and stress at the seven crossings of bench/crossings.toml (schematic), then lock and startup at five of them on the extracted divider |
| `make sweeps`, `make sweep-plots` | power, least locked swing and start-up against the bias reference (16, 20, 24 uA), and power and swing against the injection amplitude (150 to 800 mVpp), at every corner; then their plots (matplotlib needed) |
| `make rating` | the stress bench at ff_cold at rising amplitude, and the largest amplitude that keeps every device within 1.95 V |
| `make mismatch` | the lock bench, nominal and on mismatch samples 1 to 10, at ss_hot and ff_cold |
| `make datasheet-runs` | supply step and droop, relock after an injection gap, and the phase-noise estimate, at every corner |
| `make reference` | the static CML reference divider at every corner and on ten mismatch samples at ss_hot, about 27 minutes |
| `make params` | the model's parameter files, model/params, at every corner and code |
| `make map` | the model's lock-in map at every corner into build/map/CORNER, from model/params and the code that a bank run trims to |
| `make plot-runs`, `make plots` | the runs that the datasheet's plots are drawn from, and the plots (matplotlib needed) |
| `make model-test`, `make model-lock` | the model's testbench in Icarus, and the model from the schematic's block runs at tt, which must lock 3.10 GHz |
| `make cases` | the known-answer decks and the checks of the command benches alone |

You can narrow most targets from the command line, for example `make between CORNERS=tt`,
`make crossings CROSSINGS=ff_hot_nominal` or `make mismatch MISMATCH_CORNERS=ss_hot SAMPLES=2`.
doc/benches.md explains how each bench measures.

## Files

| Cell or file | Contents |
|---|---|
| circuit/ilfd_pair.sp | cross-coupled nfet_01v8, 64 um in 8 fingers of 8 um at L 0.15 um, and an end dummy each side held off |
| circuit/ilfd_inject.sp | 48 um injection nfet_01v8 at L 0.15 um, 1 pF coupling MIM, 5 kohm res_high_po gate resistor from ibias, 4 pF source MIM |
| circuit/ilfd_bias.sp | NMOS mirror of 2.4 um fingers at L 0.75 um: the reference with its cascode, the 0.32 mA core sink, the 0.08 mA cascoded buffer sink, and a 2 pF MIM from ibias to vdd |
| circuit/ilfd_bank.sp | 0.85 pF a side fixed MIM, the 2.5 kohm tank resistor, three binary switched bits of 47 fF units, and a res_high_po divider that biases the off branches at about half the supply and the on branches at about 0.35 V |
| circuit/ilfd_buffer.sp | NMOS CML pair, 4 um by 0.26 um with an off dummy at each end, 4.9 kohm res_high_po loads |
| circuit/ilfd_core.sp, circuit/ilfd.sp | the core's four blocks, and the divider (core and buffer) |
| circuit/tank_inductor.sp | 8 nH with 8.04 ohm a side, uncoupled, outside the divider |
| layout/ilfd_core.tcl, layout/ilfd.tcl | the Magic scripts of the core and of the whole divider |
| model/ilfd_model.sv | the real-number SystemVerilog model for the PLL's simulations |
| signoff/ilfd_core.toml, signoff/ilfd_drawn.toml, signoff/ilfd.toml | the sign-off of the core alone, of the drawn divider's layout, and of the whole divider's benches |

## Layout

layout/ilfd_core.tcl draws the core from the kit's device generators, and layout/ilfd.tcl draws the core
again, places the buffer above it on its axis and labels the divider's ports. The pair is one row of 16
fingers in an ABBA pattern with a dummy at each end, right above the injection device. The core sink's
fingers stand in one row, half each side of the reference's, with a dummy at each end. The bank's units sit
symmetrically about the axis with each switch between its two units, the source, coupling and ibias MIMs
fill the bottom of the core, and the buffer's input pair shares one diffusion with a dummy at each end
under its two matched loads. The tank taps to the buffer are mirror images of each other. The divider is
58.9 um by 269.5 um. doc/datasheet.md describes the floorplan.

signoff/ilfd_core.toml judges the core alone: DRC in the kit's KLayout deck and in Magic's full rules, LVS,
extraction, a planted pair-drain fault and the core's start-up row. signoff/ilfd_drawn.toml judges the
drawn divider the same way, of kind analog: DRC, LVS, extraction, its LEF abstract, the start-up row on the
extracted divider (bench drawn_startup) and a planted buffer-load fault that its LVS catches.
signoff/ilfd.toml, of kind models, simulates the whole divider as extracted in every bench. CI runs
`signoff run` whole on each of the three configurations and reads only its verdict line.

![Divider layout](doc/ilfd_layout.png)

## Model

model/ilfd_model.sv integrates Adler's equation in its strong-injection form for psi = 2 phi_out -
phi_inj. It takes the injection as clock edges with a real amplitude at the pin and the static code, and
gives outp and outn edges and an unlock flag. Its parameters (f0 at each code, the loaded Q, and K at 150,
250 and 400 mVpp) come from an include written by bench/model_params.py from block runs at one corner;
model/params holds one file a corner. doc/datasheet.md gives the parameters and the model's edges against
the transistors'.

| Port | Direction | Type |
|---|---|---|
| inj | input | logic, the VCO's clock edges |
| inj_vpp | input | real, the amplitude at the pin in Vpp |
| code | input | [2:0], static |
| outp, outn | output | logic |
| unlock | output | logic, high while the phase slips |
