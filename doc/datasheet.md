# InilockDivider datasheet

InilockDivider is a divide-by-2 injection-locked frequency divider for the clock PLL of a processor core,
in SKY130 (sky130A). It takes the PLL's 3.10 to 3.30 GHz LC VCO signal at one single-ended pin and gives
the PLL's CML divider chain a 1.55 to 1.65 GHz differential clock. The core is an NMOS cross-coupled LC
oscillator at 1.60 GHz whose tail transistor is also the injection device. The injected 2f0 tail current
is mixed down to f0 by the switching pair and pulls the oscillator into lock. A 3-bit bank of switched
MIM capacitors centres the free-running frequency at each corner, and a small CML buffer drives the next
stage. There is no logic in this IP. The code pins are static, so there is no digital flow.

```
   vdd ──L 8 nH──┐                     ┌──L 8 nH── vdd      (tank inductor, Q = 10, outside the divider)
               tankp ──────────────── tankn
                 │  ilfd_bank: fixed MIM + 10 kohm + 3 switched MIM bits ◄── code2..code0
                 │  ilfd_pair: cross-coupled nfet_01v8
                 │           │ tail                    tankp/tankn ──► ilfd_buffer ──► outp/outn (30 fF each)
  inj ──► ilfd_inject: Cc ─► tail nfet_01v8 ◄─ res_high_po ◄─ vtail                       ▲ ibuf
ibias ──► ilfd_bias: NMOS cascode mirror ──────────────────► vtail, ibuf ─────────────────┘
```

Every figure below says where it comes from: the extracted divider (the drawn divider, core and buffer,
with the capacitance that Magic extracts), the schematic, or the model. Figures marked "sign-off run"
come from `signoff run signoff/ilfd.toml` in the clean-clone CI run of commit 8421830 (2026-12-24,
8 cores, empty HOME), the divider with its buffer at 0.08 mA, which met every binding row, caught every
planted fault and ended SIGNOFF OPEN with one open row of the project's own (power over mismatch at
ff_cold, below). The other runs are named where they are given.

## Pins

| Pin | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inj | input | 150 to 400 mVpp sine at 3.10 to 3.30 GHz from 100 ohm, DC-blocked inside by a 0.6 pF MIM |
| ibias | input | 20 uA sunk from the PLL's bias; the pin sits near 1.0 V at tt |
| code2..code0 | input, static | 0 or vdd; a higher code adds capacitance and lowers f0 |
| tankp, tankn | inout | tank nodes at vdd DC, each to its 8 nH inductor (8.04 ohm a side) |
| outp, outn | output | CML, at least 300 mVpp differential into 30 fF a side |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 105 C |
| Input frequency | 3.10 to 3.30 GHz |
| Input amplitude at the pin | 150 to 400 mVpp (full band from 400 mVpp, 3.20 GHz from 150 mVpp) |
| Bias reference | 20 uA |

The code must be set once per die to the one whose free-running output is nearest 1.60 GHz. The benches
find it by a binary search on the free-running frequency (four 40 ns runs). At the kit's corners the
trim keeps code 3 at tt (-0.13%), 0 at ss_hot (-0.15%) and ss_cold (+0.16%), and 7 at ff_cold (0.00%),
with a local step of 1.56, 1.92, 1.93 and 1.28% (extracted divider, sign-off run).

## Absolute maximum rating

| Quantity | Rating |
|---|---|
| Injection amplitude at the pin, locked at 3.20 GHz | 900 mVpp |

Above 400 mVpp the divider still locks, but the tank, the tail and the bank's switches swing further and
the power rises steeply. The stress bench ran at ff_cold (1.89 V, -40 C), the corner with the largest
device voltages at 400 mVpp, at rising amplitude (`make rating`, extracted divider, 2026-12-24,
build/rating): every device stays within the kit's 1.95 V model range up to 900 mVpp, and at 950 mVpp
the tail and its dummies reach 1.976 V and the bank's switches 1.966 V. The steps were 50 mVpp from 800
to 1000 mVpp, so the rating is the last step that held. The other corners run at a lower supply and
were not run above 400 mVpp.

| Amplitude (mVpp) | Locked | Power (mW) | Pair | Tail | Switches | Inverters | Buffer | Mirror | Other (V) |
|---|---|---|---|---|---|---|---|---|---|
| 400 | yes | 1.387 | 0.971 | 1.510 | 1.658 | 1.607 | 1.231 | 0.996 | 1.893 |
| 600 | yes | 1.984 | 1.188 | 1.693 | 1.759 | 1.665 | 1.319 | 1.183 | 1.900 |
| 800 | yes | 2.662 | 1.559 | 1.848 | 1.875 | 1.732 | 1.459 | 1.341 | 1.906 |
| 850 | yes | 2.843 | 1.660 | 1.892 | 1.905 | 1.749 | 1.511 | 1.369 | 1.908 |
| 900 | yes | 3.029 | 1.765 | 1.929 | 1.936 | 1.767 | 1.568 | 1.394 | 1.929 |
| 950 | yes | 3.218 | 1.872 | 1.976 | 1.966 | 1.785 | 1.630 | 1.416 | 1.976 |
| 1000 | yes | 3.410 | 1.979 | 2.012 | 1.997 | 1.802 | 1.693 | 1.437 | 2.012 |
| 1200 | yes | 4.179 | 2.407 | 2.199 | 2.115 | 1.872 | 1.956 | 1.504 | 2.199 |

## Results

Corners: tt (1.80 V, 27 C), ss_hot (ss, 1.71 V, 105 C, res and cap high), ss_cold (ss, 1.71 V, -40 C,
res and cap high) and ff_cold (ff, 1.89 V, -40 C, res and cap low). Lock means that the output drifts
less than 10 degrees against the injection over the last 100 output cycles of a 300 ns run. Every figure
in this table is from the extracted divider in the sign-off run.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| divide_typical, drift at 3.20 GHz, 400 mVpp (deg) | at most 10 | 0.00005 | | | |
| lock_3g10, drift (deg) | at most 10 | 0.011 | 0.006 | 0.019 | 0.024 |
| lock_3g20, drift (deg) | at most 10 | 0.00002 | 0.0001 | 0.0013 | 0.00000001 |
| lock_3g30, drift (deg) | at most 10 | 0.009 | 0.0002 | 0.011 | 0.012 |
| lock_150mv, drift at 3.20 GHz, 150 mVpp (deg) | at most 10 | 0.00005 | 0.0004 | 0.020 | 0.0000002 |
| startup, t90 from the supply ramp (ns) | at most 100 | 47.2 | 61.3 | 52.6 | 21.1 |
| swing, smallest locked output (mVpp) | at least 300 | 373 | 376 | 398 | 356 |
| duty, 30 mismatch samples at tt (%) | 44 to 56 | 47.9 to 50.2 | | | |
| power at tt (mW) | at most 1.44 | 1.13 | | | |
| power_corners (mW) | at most 1.5 | 1.13 | 0.95 | 1.15 | 1.39 |
| model_edge_low, model_edge_high (MHz) | at most 25 | 5.1, 4.9 | | | |
| lock_range, stretch (%) | at least 10 | 10.06, met | | | |
| power_stretch, stretch (mW) | at most 0.7 | 1.13, missed | | | |
| power_mismatch_ff_cold, the project's own, ten samples (mW) | at most 1.5 | | | | 1.21 to 1.50, open |

The project's own rows hold every device's largest gate-drain, gate-source and drain-source voltage over
a locked run at 3.20 GHz and 400 mVpp to 1.95 V, the kit's model range for its 1.8 V devices (extracted
divider, sign-off run).

| Group (V) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pair | 0.97 | 0.96 | 1.04 | 0.97 |
| tail | 1.33 | 1.20 | 1.21 | 1.51 |
| bank switches | 1.57 | 1.14 | 1.21 | 1.66 |
| bias inverters | 1.50 | 0.89 | 0.91 | 1.61 |
| buffer input pair | 1.22 | 1.23 | 1.26 | 1.23 |
| mirror and cascodes | 0.85 | 0.85 | 0.91 | 1.00 |
| other devices (dummies) | 1.80 | 1.69 | 1.71 | 1.89 |

The dummies' figure is that of the buffer's end dummies, whose drains share the outputs and sit at the
output's high level with the gate and source at 0 V, so it follows the supply.

### Windows and dies between codes

The 400 mVpp window, shifted to zero residual, reaches half the local step beyond 3.10 and 3.30 GHz at
every corner, so a die whose MIM falls anywhere between two codes still locks the whole band (`make
risk`, extracted divider with the 0.08 mA buffer, 2026-12-24, build/risk). The edges are found to 2 MHz.
The core did not change with the buffer, and every edge is where the fifth build's run put it, except
two upper edges one 2 MHz step higher: ss_cold's at 400 mVpp (3.370 against 3.368 GHz) and tt's at
150 mVpp (3.278 against 3.276 GHz).

| Corner | 400 mVpp window | Clearance beyond half a step, low and high | 150 mVpp window | Clearance at 150 mVpp |
|---|---|---|---|---|
| tt | 3.034 to 3.356 GHz (10.06%) | 36.8 and 35.2 MHz | 3.110 to 3.278 GHz | 60.8 and 57.2 MHz |
| ss_hot | 3.058 to 3.332 GHz (8.56%) | 6.4 and 6.0 MHz | 3.124 to 3.262 GHz | 40.4 and 36.0 MHz |
| ss_cold | 3.036 to 3.370 GHz (10.44%) | 38.2 and 34.1 MHz | 3.106 to 3.294 GHz | 68.2 and 58.1 MHz |
| ff_cold | 3.004 to 3.380 GHz (11.75%) | 75.6 and 59.4 MHz | 3.088 to 3.300 GHz | 91.6 and 79.4 MHz |

`make between` (extracted divider with the 0.08 mA buffer, 2026-12-24, build/between) scaled the fixed
MIMs so that the trimmed code sits half a step above and below 1.60 GHz (residuals of +-0.79% at tt,
+-0.96% at ss_hot and ss_cold, and +-0.57% at ff_cold). Both dies locked 3.10, 3.20 and 3.30 GHz at
400 mVpp and 3.20 GHz at 150 mVpp at every corner, the largest drift being 0.025 deg (ss_cold, plus die,
150 mVpp).

### Lock edges, transistors and model

The edges bench finds the transistors' edges to 2 MHz, three frequencies a step, and bisects the model's
to 2 MHz with the same lock rule. Every figure in this table is from the edges bench at tt in the sign-off
run: the transistors on the extracted divider, and the model built from that bench's own block runs of
the extracted divider (forced-tank runs) and bisected in Icarus.

| Figure | Transistors | Model | Error | Limit |
|---|---|---|---|---|
| Lower edge at 400 mVpp | 3.0340 GHz | 3.0391 GHz | 5.1 MHz, met | at most 25 MHz |
| Upper edge at 400 mVpp | 3.3560 GHz | 3.3609 GHz | 4.9 MHz, met | at most 25 MHz |
| Lower edge at 150 mVpp | 3.1100 GHz | 3.1203 GHz | 10.3 MHz | none |
| Change of locked phase, 3.15 to 3.25 GHz | -29.1 deg | -37.8 deg | 8.6 deg | none |

The model built there has f0 1.6001 GHz, Q 8.37 and K 0.644 at 400 mVpp.

### Model parameters

The parameter files in model/params, one a corner for the PLL's own simulations, were written by
`make params` on 2026-12-24 from block runs on the extracted divider (the drawn core and buffer, with the
0.08 mA buffer), every code, build/params; each file says that it is generated. They hold f0 at every
code and Q and K at 150, 250 and 400 mVpp. At 400 mVpp and the trimmed code they give:

| Corner | Code | f0 (GHz) | Q | K | Window from the forced runs (GHz) |
|---|---|---|---|---|---|
| tt | 3 | 1.6001 | 8.37 | 0.644 | 3.0391 to 3.3614 |
| ss_hot | 0 | 1.5958 | 8.79 | 0.631 | 3.0440 to 3.3391 |
| ss_cold | 0 | 1.6050 | 8.78 | 0.691 | 3.0353 to 3.3847 |
| ff_cold | 7 | 1.6004 | 8.24 | 0.710 | 3.0050 to 3.3965 |

At tt the forced window lies 5.1 MHz above the transistors' lower edge and 5.4 MHz above their upper
edge (3.034 and 3.356 GHz, `make risk`), within the 25 MHz of model_edge_low and model_edge_high, which
the edges bench judges with its own block runs. With each file the model locks 3.10, 3.20 and 3.30 GHz
at the trimmed code (drift at most 0.0006 deg in the same run).

### Power by block

Locked at 3.20 GHz with 400 mVpp, over the last 100 ns (extracted divider, the stress bench in the
sign-off run). The core is the current in the two tank inductors times vdd, the bias is the 20 uA
reference, and the buffer is its pair's drain currents times vdd. The bank's switch bias (its resistor
divider and inverters) is what the total leaves, leakage included. The tank resistor draws no DC current.

| Block (mW) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| core, pair and tail | 0.931 | 0.766 | 0.965 | 1.177 |
| bias reference | 0.036 | 0.034 | 0.034 | 0.038 |
| buffer | 0.148 | 0.141 | 0.141 | 0.157 |
| bank switch bias and leakage | 0.012 | 0.009 | 0.010 | 0.015 |
| total | 1.127 | 0.951 | 1.150 | 1.387 |

### Power and swing against the bias reference

The 20 uA bias reference comes from the PLL, and the tail and the buffer follow it through the mirror.
The lock bench ran with the reference at 16, 20 and 24 uA at every corner (`make sweeps`, extracted
divider, 2026-12-24, build/sweeps/bias), each run after its own trim, at 400 mVpp: power locked at
3.20 GHz, and the least output swing over the locked runs at 3.10, 3.20 and 3.30 GHz. Every run locked
all three frequencies. A reference 20% high takes ff_cold past 1.5 mW, and 20% low takes its swing
under 300 mVpp.

| Power (mW) | 16 uA | 20 uA | 24 uA |
|---|---|---|---|
| tt | 0.996 | 1.127 | 1.254 |
| ss_hot | 0.834 | 0.951 | 1.065 |
| ss_cold | 1.019 | 1.150 | 1.274 |
| ff_cold | 1.236 | 1.387 | 1.530 |

| Least locked swing (mVpp) | 16 uA | 20 uA | 24 uA |
|---|---|---|---|
| tt | 306 | 373 | 440 |
| ss_hot | 305 | 376 | 447 |
| ss_cold | 327 | 398 | 469 |
| ff_cold | 295 | 356 | 417 |

![Power and least swing against the bias reference](power_bias.png)

### Power against the injection amplitude

The drive bench locked the divider at 3.20 GHz with 150, 250, 400, 600 and 800 mVpp at the pin, at every
corner (`make sweeps`, extracted divider, 2026-12-24, build/sweeps/drive), each run after its own trim,
with the pin within 1% above the stated amplitude. Every run locked (largest drift 0.020 deg, ss_cold at
150 mVpp). The tail is square-law, so the 2f0 drive raises its mean current: from 400 to 800 mVpp the
power nearly doubles at every corner. The swing here is the output at 3.20 GHz alone, larger than the
least swing over the band in the rows. Above 400 mVpp the divider is outside its operating conditions,
and the absolute maximum rating above bounds it.

| Power (mW) | 150 mVpp | 250 mVpp | 400 mVpp | 600 mVpp | 800 mVpp |
|---|---|---|---|---|---|
| tt | 0.764 | 0.872 | 1.127 | 1.581 | 2.102 |
| ss_hot | 0.680 | 0.761 | 0.951 | 1.292 | 1.693 |
| ss_cold | 0.718 | 0.852 | 1.150 | 1.664 | 2.234 |
| ff_cold | 0.877 | 1.035 | 1.387 | 1.984 | 2.662 |

| Output swing at 3.20 GHz (mVpp) | 150 mVpp | 250 mVpp | 400 mVpp | 600 mVpp | 800 mVpp |
|---|---|---|---|---|---|
| tt | 366 | 412 | 465 | 510 | 547 |
| ss_hot | 351 | 407 | 472 | 523 | 554 |
| ss_cold | 410 | 454 | 500 | 543 | 570 |
| ff_cold | 362 | 401 | 447 | 507 | 516 |

![Power and swing against the injection amplitude](power_drive.png)

### Power over mismatch at ff_cold

The project's row power_mismatch_ff_cold holds the lock bench's power to 1.5 mW on ten fixed-seed mismatch
samples at ff_cold. On the extracted divider (`signoff sim signoff/ilfd.toml lock --corner ff_cold
--samples 10`, 2026-12-24, build/mismatch) every sample trims to code 7 and locks 3.10 to 3.30 GHz, and
the power spreads from 1.212 to 1.504 mW (sigma 0.097 mW) about the nominal 1.387 mW. Sample 1, at
1.504 mW, misses the row, which stands as an open item with its three attempts (design notes, Sixth
build: power at ff_cold). Sample 10 has the least swing, 297 mVpp, under the 300 mVpp that the swing row
holds at the nominal die.

| Die | Power (mW) | Least swing (mVpp) | Drift at 3.10, 3.30 GHz (deg) |
|---|---|---|---|
| nominal | 1.387 | 356 | 0.024, 0.012 |
| 1 | 1.504 | 414 | 0.017, 0.011 |
| 2 | 1.319 | 310 | 0.028, 0.013 |
| 3 | 1.347 | 340 | 0.026, 0.013 |
| 4 | 1.329 | 345 | 0.024, 0.014 |
| 5 | 1.449 | 381 | 0.021, 0.011 |
| 6 | 1.418 | 352 | 0.027, 0.010 |
| 7 | 1.484 | 392 | 0.023, 0.011 |
| 8 | 1.371 | 360 | 0.025, 0.012 |
| 9 | 1.246 | 318 | 0.027, 0.013 |
| 10 | 1.212 | 297 | 0.026, 0.014 |

## Behaviour outside the rows

These figures come from `make datasheet-runs` on the extracted divider at every corner (2026-12-24,
build/datasheet), each after its own trim and pin calibration, at 400 mVpp. That run was made on the
divider before its buffer fell from 0.10 to 0.08 mA, and was not repeated (What was not run).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Output move after a +20 mV supply step, peak (deg) | -1.39 | -0.83 | -1.98 | -2.51 |
| Output move after the step, settled (deg) | -0.10 | -0.17 | -0.11 | -0.04 |
| Output spread during and after a 90 mV, 10 ns droop (deg) | 13.9 | 10.6 | 19.6 | 21.1 |
| Cycle slips in the step and droop | 0 | 0 | 0 | 0 |
| Relock after a 30 ns gap in the injection at 3.10 GHz (ns) | 2.90 | 2.91 | 6.45 | 2.25 |
| Relock after a 30 ns gap at 3.30 GHz (ns) | 0.11 | 0.13 | 2.49 | 0.00 |
| Lock state after the gap, 3.10 and 3.30 GHz (deg) | 180, 180 | 180, 180 | 0, 180 | 180, 180 |
| Phase wander in the gap, 3.10 and 3.30 GHz (deg) | -529, +553 | -529, +551 | -596, +502 | -544, +532 |

The supply step and droop are applied at 3.20 GHz, the step of 20 mV with a 1 ns edge and the droop of
90 mV for 10 ns, and the phase is that of the buffer's output against fin/2, so it includes the buffer's
own delay. A relock time of 0 ns means that the output was already within 10 degrees of its final phase
at the first crossing after the gap.

A divide-by-2 has two lock states 180 degrees apart, and nothing in the divider chooses between them.
After a gap in the injection the divider can come back in either state, depending on where its phase
has wandered, so a system that needs a known output phase must resolve the state itself.

### Phase noise, an estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the figures below are
an estimate from a .noise run at the DC operating point (bench noise, extracted divider, every corner,
same run). The free-running figure uses Leeson's form with the measured noise current across the tank,
the loaded Q and the tank amplitude. When locked, the output follows the input's phase noise less 6 dB,
and the divider's own noise is suppressed to first order by (df/df_lock)^2, where df_lock is the
output-referred half-window of that corner's 400 mVpp edges run of `make risk` above.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Noise current across the tank (pA/sqrt(Hz)) | 5.86 | 6.69 | 5.27 | 5.31 |
| Loaded Q at the DC operating point | 7.25 | 7.90 | 7.70 | 6.77 |
| Differential tank capacitance (fF) | 617 | 616 | 619 | 622 |
| Output-referred lock half-range used (MHz) | 80.5 | 68.5 | 83.0 | 94.0 |
| Free-running, 1 MHz offset (dBc/Hz) | -109.4 | -107.8 | -111.0 | -111.4 |
| Free-running, 10 MHz offset (dBc/Hz) | -129.4 | -127.8 | -131.0 | -131.4 |
| Added by the locked divider, 1 and 10 MHz (dBc/Hz) | -147.5 | -144.5 | -149.4 | -150.9 |
| Share of the noise from the inductor loss (%) | 29.7 | 28.7 | 28.5 | 28.1 |
| Share from the kit's poly resistors (%) | 4.5 | 4.4 | 4.7 | 4.5 |

The estimate leaves out the tail's noise converted from 2f0, flicker upconversion and the buffer's noise,
and takes the pair's noise at its balanced gm.

## Changes from the published divider

The divider is carried over from the tail-injected divider of the thesis "Study and Performance
Characterization of Two Key RF Hardware Subsystems: Microwave Divide-by-Two Frequency Prescalers and
Low Noise Amplifiers" (Kansas State University, 2013), section 2.1 and 3.2.1, measured there at 12% of
6.4 GHz in 0.18 um.

| Change | Why |
|---|---|
| Half the frequency (3.2 GHz in, 1.6 GHz out) | the kit's speed |
| Explicit cap_mim_m3_1 tank capacitance | the published divider lost tank Q in device parasitics |
| Light buffer loading (2 um by 0.26 um input pair, 2.46 kohm loads, 0.08 mA) | output loading degraded that design |
| A 3-bit switched-MIM centring bank | the kit's corners move f0 by about 13% between ss_hot and ff_cold |
| 1.71 to 1.89 V supply, 20 uA bias reference | the processor's supply and the PLL's bias |
| A 10 kohm res_high_po across the tank, the loaded Q at tt from 9.7 to 8.4 (forced-tank runs, extracted) | the window scales as 1/Q; without it the extracted window at ss_hot (6.93%) held only a third of the dies between two codes. It costs free-running phase noise, tank amplitude and start-up time (t90 at ss_hot 62.0 ns, extracted divider) |
| Bank branches biased from a divider, off at about half the supply and on at about 0.35 V | an off branch held at vdd swung to 2.2 V across its switch, past the kit's 1.95 V |

The tail stays a square-law device on the mirror's bias, so its mean current rises with the drive and
the power follows the injection: 0.98 mW at ss_hot and 1.42 mW at ff_cold (extracted divider, sign-off
run). A class-C tail, the injection device on a DC sink from the mirror with its source held by a MIM,
fixes the mean current and drew 0.72 mW at tt on the schematic, but every size tried lost 3.10 GHz at
ff_cold, so it was not kept (design notes, Class-C tail).

## Against a static CML divider

A static CML divide-by-2 (two latches, bench/reference, `make reference`) was sized in this kit to the
same drive (400 mVpp single-ended from 100 ohm), load (30 fF a side), swing (300 mVpp) and band. Its
figure is the least supply power of a 5 uA tail sweep at which it still divides both 3.30 and 3.10 GHz,
which lies up to 0.02 mW above its true threshold. It is a schematic without wire loads, never drawn
(`make reference`, 2026-12-24). This divider's figure is its locked power
at 3.20 GHz on the extracted divider (sign-off run).

| Corner | This divider (mW) | Static CML divider (mW) | Difference (mW) | Ratio |
|---|---|---|---|---|
| tt | 1.127 | 0.259 | 0.868 | 4.4 |
| ss_hot | 0.951 | 0.247 | 0.704 | 3.9 |
| ss_cold | 1.150 | 0.225 | 0.925 | 5.1 |
| ff_cold | 1.387 | 0.269 | 1.118 | 5.2 |

On ten fixed-seed mismatch samples at ss_hot, every sample of the static CML divider divides both
frequencies from a tail of 80 uA, where the ten draw 0.261 to 0.297 mW, and each sample's own least
power lies between 0.240 and 0.275 mW (`make reference`, schematic). On the same ten seeds at ss_hot
this divider, with its buffer still at 0.10 mA, locked 3.10, 3.20 and 3.30 GHz on every sample, drawing
0.879 to 1.034 mW with at least 330 mVpp of swing (`signoff sim signoff/ilfd.toml lock --corner ss_hot
--samples 10`, extracted divider, 2026-12-24; not run again with the 0.08 mA buffer, which draws about
0.03 mW less). Over mismatch the static divider draws 0.58 to 0.77 mW less, a third or less.

The static CML divider draws less at every corner, by 0.70 to 1.12 mW, four to five times less. It does
not miss timing when slow and hot at this frequency in this kit either. What this divider offers instead
is a narrow-band divider whose own noise is suppressed by the injection (the estimate above), and an
input that needs only 150 mVpp at 3.20 GHz. The static divider's figures are from the schematic, so its
layout will cost it some margin, but not a factor of four.

## Layout

The divider is drawn by two Magic scripts from the kit's device generators, with no router. The core
(layout/ilfd_core.tcl, 44.5 um by 149.3 um) holds, from the bottom, the coupling and vtail MIMs, the two
cascodes with the gate and cascode resistors, the buffer sink, the tail and reference row, the pair, the
fixed MIMs, the seven unit pairs of the bank, the tank resistor on the axis, the branch bias resistors
with the divider beside them, and the bank's inverters. The pair is one row of 16 fingers of 8 um in an
ABBA pattern, in which each drain is shared by two fingers of one device and each source by the two
devices, with a dummy at each end. Its tank columns are contacted at the top of the fingers and its tail
columns at the bottom, so that tail and tank metal never run side by side. The reference's four fingers
sit between the two halves of the tail in one row of 1.2 um fingers, with a dummy at each end. The tank
nodes run on metal 4 straps through the top plates of the MIM columns on either side of the axis, and
each bank switch sits on the axis between its two units. Guard rings of substrate taps surround every
nfet.

The divider (layout/ilfd.tcl, 44.5 um by 172.7 um) draws the core again and places the buffer above it on
its axis. The buffer's input pair is one diffusion of four 2 um fingers, dummy, tankp input, tankn input
and dummy, with its source shared on the axis, and its two 1.41 um loads stand side by side above it,
symmetric about the axis. The tank taps leave the tops of the two straps on metal 4, rise past the core
and turn in to the buffer, one the mirror image of the other. The buffer's sink current comes from the
core's cascode on metal 4 up the core's left side. The code lines and the supply trunks run up to the
divider's top edge.

## What was not run

- The supply step, relock and phase-noise figures (Behaviour outside the rows) are from the divider
  before its buffer fell to 0.08 mA; `make datasheet-runs` was not run again. The core is the same, but
  the output phase includes the buffer's delay.
- The absolute maximum rating was run at ff_cold only, at 3.20 GHz, in steps of 50 mVpp.
- The crossings were run on the extracted divider at five of the seven, for lock and start-up only; the
  half-step windows were not run at any crossing.
- Power over mismatch was run at ff_cold only; the other corners draw less at the nominal die.
- The static CML divider was run on the schematic only, with no layout, wire loads or phase noise.
- The model's parameter files come from one set of block runs a corner at the nominal die; no mismatch
  sample was run for them.

## Plots

doc/plot_datasheet.py drew the plots below (`make plots`, 2026-12-24), and each names its run folders in
small print. The f0-against-code plot is from a bank run at every corner (build/bank), the start-up and
locked-output plots from the startup_wave and locked_wave benches at tt (build/waves), and the duty over
mismatch from 30 duty samples at tt (build/duty30, 47.9 to 50.2%), all on the extracted divider with the
0.08 mA buffer (`make plot-runs`). In the lock-in map the model's curves come from `make map` at every
corner's trimmed code, on the parameter files of model/params (the extracted divider). The transistors'
edges at 400 and 150 mVpp are those of `make risk` above, and at 250 mVpp at tt 3.068 to 3.316 GHz
(edges bench, extracted divider, build/map_edges), where the model gives 3.0797 to 3.3125 GHz. At
150 mVpp the model gives 3.1203 to 3.2719 GHz at tt, 3.1328 to 3.2594 GHz at ss_hot, 3.1172 to
3.2906 GHz at ss_cold and 3.1016 to 3.2953 GHz at ff_cold (`make map`, build/map). doc/sweeps.py drew the two sweep plots above (`make
sweep-plots`).

![Lock-in map at every corner](lock_in_map.png)

![f0 against code at every corner](f0_code.png)

![Start-up at tt](startup.png)

![Locked output and duty over mismatch at tt](locked_duty.png)

![Divider layout](ilfd_layout.png)
