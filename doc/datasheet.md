# InilockDivider datasheet

InilockDivider is a divide-by-2 injection-locked frequency divider for the clock PLL of a processor core,
in SKY130 (sky130A). It takes the PLL's 3.10 to 3.30 GHz LC VCO signal at one single-ended pin and gives
the PLL's CML divider chain a 1.55 to 1.65 GHz differential clock. The core is an NMOS cross-coupled LC
oscillator at 1.60 GHz whose tail transistor is also the injection device. The injected 2f0 tail current
is mixed down to f0 by the switching pair and pulls the oscillator into lock. A 3-bit bank of switched
MIM capacitors centres the free-running frequency at each corner, and a small CML buffer drives the next
stage. There is no logic in this IP. The code pins are static, so there is no digital flow.

```
   vdd ──L 8 nH──┐                     ┌──L 8 nH── vdd      (tank inductor, Q = 10, outside the core)
               tankp ──────────────── tankn
                 │  ilfd_bank: fixed MIM + 10 kohm + 3 switched MIM bits ◄── code2..code0
                 │  ilfd_pair: cross-coupled nfet_01v8
                 │           │ tail                    tankp/tankn ──► ilfd_buffer ──► outp/outn (30 fF each)
  inj ──► ilfd_inject: Cc ─► tail nfet_01v8 ◄─ res_high_po ◄─ vtail                       ▲ ibuf
ibias ──► ilfd_bias: NMOS cascode mirror ──────────────────► vtail, ibuf ─────────────────┘
```

Every figure below says where it comes from: the extracted core (the drawn core's transistors with the
capacitance that Magic extracts, under the schematic buffer with its estimated wire loads), the schematic,
or the model. Figures marked "CI" come from the clean-clone CI run of commit 899df0f on 2026-12-24
(`bash .ci/run`, which runs `signoff run` on signoff/ilfd_core.toml and signoff/ilfd.toml).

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
trim keeps code 3 at tt (-0.05%), 0 at ss_hot (-0.07%) and ss_cold (+0.24%), and 7 at ff_cold (+0.09%),
with a local step of 1.57, 1.93, 1.94 and 1.28% (extracted, CI).

## Results

Corners: tt (1.80 V, 27 C), ss_hot (ss, 1.71 V, 105 C, res and cap high), ss_cold (ss, 1.71 V, -40 C,
res and cap high) and ff_cold (ff, 1.89 V, -40 C, res and cap low). Lock means that the output drifts
less than 10 degrees against the injection over the last 100 output cycles of a 300 ns run.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| divide_typical, drift at 3.20 GHz, 400 mVpp | at most 10 deg | 0.00004 | | | | extracted, CI |
| lock_3g10, drift | at most 10 deg | 0.005 | 0.005 | 0.005 | 0.006 | extracted, CI |
| lock_3g20, drift | at most 10 deg | 0.00002 | 0.0001 | 0.001 | 0.00000003 | extracted, CI |
| lock_3g30, drift | at most 10 deg | 0.007 | 0.004 | 0.010 | 0.003 | extracted, CI |
| lock_150mv, drift at 3.20 GHz, 150 mVpp | at most 10 deg | 0.00005 | 0.0003 | 0.001 | 0.0000002 | extracted, CI |
| startup, t90 from the supply ramp | at most 100 ns | 47.2 | 61.9 | 52.5 | 21.4 | extracted, CI |
| swing, smallest locked output | at least 300 mVpp | 382 | 394 | 416 | 356 | extracted, CI |
| duty, 30 mismatch samples at tt | 44 to 56% | 48.7 to 50.8 | | | | extracted, CI |
| power at tt | at most 1.44 mW | 1.16 | | | | extracted, CI |
| power_corners | at most 1.5 mW | 1.16 | 0.98 | 1.18 | 1.42 | extracted, CI |
| lock_range (stretch) | at least 10% | 10.06 | | | | extracted, CI, met |
| power_stretch (stretch) | at most 0.7 mW | 1.16 | | | | extracted, CI, missed |
| largest device voltage of any group | at most 1.95 V (the kit's model range) | 1.57 | 1.24 | 1.27 | 1.66 | extracted, CI |

The 400 mVpp window, shifted to zero residual, reaches half the local step beyond 3.10 and 3.30 GHz
at every corner, so a die whose MIM falls anywhere between two codes still locks the whole band
(`make risk` and `make between`, extracted, 2026-12-24).

| Corner | 400 mVpp window | Clearance beyond half a step, low and high | 150 mVpp window |
|---|---|---|---|
| tt | 3.036 to 3.358 GHz | 37 and 34 MHz | 3.112 to 3.280 GHz |
| ss_hot | 3.060 to 3.336 GHz | 7 and 7 MHz | 3.128 to 3.264 GHz |
| ss_cold | 3.038 to 3.372 GHz | 39 and 33 MHz | 3.108 to 3.296 GHz |
| ff_cold | 3.006 to 3.384 GHz | 76 and 61 MHz | 3.090 to 3.304 GHz |

### Lock edges, transistors and model

The edges bench finds the transistors' edges to 2 MHz, three frequencies a step, and bisects the model's
to 2 MHz with the same lock rule. Every figure in this table is from the edges bench at tt in the CI run
of commit 899df0f: the transistors on the extracted core, and the model built from that bench's own
block runs of the extracted core (forced-tank runs) and bisected in Icarus. The model file
model/params/ilfd_params_tt.svh, from `make params` on 2026-12-24, holds the same Q and K at 400 mVpp.

| Figure | Transistors | Model | Error | Limit | Source |
|---|---|---|---|---|---|
| Lower edge at 400 mVpp | 3.0360 GHz | 3.0422 GHz | 6.2 MHz, met | at most 25 MHz | extracted, CI; model |
| Upper edge at 400 mVpp | 3.3580 GHz | 3.3641 GHz | 6.1 MHz, met | at most 25 MHz | extracted, CI; model |
| Lower edge at 150 mVpp | 3.1120 GHz | 3.1219 GHz | 9.9 MHz | none | extracted, CI; model |
| Change of locked phase, 3.15 to 3.25 GHz | -30.7 deg | -37.8 deg | 7.1 deg | none | extracted, CI; model |

The forced-tank runs themselves give the window that the model is built on: 3.0418 to 3.3640 GHz at
400 mVpp (`make params`, extracted, tt). The model's phase moves faster near the centre than the
transistors', by 7.1 degrees over 100 MHz, where the third build's was 3.9 degrees apart; the edges
agree to 6 MHz.

### Model parameters

From `make params` on 2026-12-24 (fourth build, extracted core, every corner, every code), at 400 mVpp
and the trimmed code. The files in model/params hold f0 at every code and Q and K at 150, 250 and
400 mVpp. The tank resistor lowers Q from near 9.7 on the third build to 8.3 to 8.8.

| Corner | Code | f0 (GHz) | Q | K | Window from the forced runs (GHz) |
|---|---|---|---|---|---|
| tt | 3 | 1.6015 | 8.38 | 0.645 | 3.0418 to 3.3640 |
| ss_hot | 0 | 1.5975 | 8.81 | 0.629 | 3.0483 to 3.3417 |
| ss_cold | 0 | 1.6064 | 8.80 | 0.691 | 3.0382 to 3.3874 |
| ff_cold | 7 | 1.6017 | 8.26 | 0.710 | 3.0078 to 3.3991 |

### Power by block

At tt, locked at 3.20 GHz with 400 mVpp, the divider draws 1.16 mW (extracted, CI). The pair's mean
current there is 0.517 mA (the tail current at which the edges bench's block runs reproduce the locked
tank, extracted, CI), 0.93 mW at 1.80 V. The buffer's 0.10 mA sink, the bias reference and the bank's
divider (about 7.5 uA, 0.014 mW) take the remaining 0.23 mW. The tank resistor draws no DC current.

## Behaviour outside the rows

These figures come from `make datasheet-runs` on the schematic at tt (2026-12-24, code 5, trimmed f0
1.6088 GHz on the schematic). No extracted or other-corner runs were made of them.

| Figure | Value | Bench |
|---|---|---|
| Output move after a +20 mV supply step, peak | -0.58 deg | supply_step, 3.20 GHz, 400 mVpp |
| Output move after the step, settled | -0.15 deg | supply_step |
| Output spread during and after a 90 mV, 10 ns droop | 6.56 deg, no slip | supply_step |
| Relock after a 30 ns gap in the injection, at 3.10 GHz | 2.2 ns | relock |
| Relock after a 30 ns gap, at 3.30 GHz | 3.7 ns | relock |

A divide-by-2 has two lock states 180 degrees apart, and nothing in the divider chooses between them.
After a gap in the injection the divider can come back in either state, depending on where its phase
has wandered. During the gap the phase wandered 673 degrees at 3.10 GHz and 453 degrees at 3.30 GHz,
because the lower tank Q of this build lets the free-running tank drift further from fin/2. The divider
came back in its earlier state at 3.10 GHz and in the other state at 3.30 GHz. A system that needs a
known output phase must resolve the state itself.

### Phase noise, an estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the figures below are
an estimate from a .noise run at the DC operating point (bench noise, schematic, tt, 2026-12-24). The
free-running figure uses Leeson's form with the measured noise current across the tank
(5.88 pA/sqrt(Hz)), the loaded Q (7.07) and the tank amplitude. When locked, the output follows the
input's phase noise less 6 dB, and the divider's own noise is suppressed to first order by
(df/80 MHz)^2, from the extracted window at tt of `make risk`.

| Figure | Value |
|---|---|
| Free-running, 1 MHz offset | -108.7 dBc/Hz |
| Free-running, 10 MHz offset | -128.7 dBc/Hz |
| Added by the locked divider, 1 and 10 MHz | -146.7 dBc/Hz |

The estimate leaves out the tail's noise converted from 2f0, flicker upconversion and the buffer's noise,
and takes the pair's noise at its balanced gm. The third build, without the tank resistor, gave Q 8.25
and -110.4 dBc/Hz at 1 MHz, so the resistor costs the free-running tank 1.7 dB. Locked, the wider window
offsets it, and the added noise is unchanged at -146.7 dBc/Hz.

## Changes from the published divider

The divider is carried over from the tail-injected divider of the thesis "Study and Performance
Characterization of Two Key RF Hardware Subsystems: Microwave Divide-by-Two Frequency Prescalers and
Low Noise Amplifiers" (Kansas State University, 2013), section 2.1 and 3.2.1, measured there at 12% of
6.4 GHz in 0.18 um.

| Change | Why |
|---|---|
| Half the frequency (3.2 GHz in, 1.6 GHz out) | the kit's speed |
| Explicit cap_mim_m3_1 tank capacitance | the published divider lost tank Q in device parasitics |
| Light buffer loading (2 um by 0.25 um input pair, 2 kohm loads, 0.10 mA) | output loading degraded that design |
| A 3-bit switched-MIM centring bank | the kit's corners move f0 by about 13% between ss_hot and ff_cold |
| 1.71 to 1.89 V supply, 20 uA bias reference | the processor's supply and the PLL's bias |
| A 10 kohm res_high_po across the tank, the loaded Q at tt from 9.7 to 8.4 (forced-tank runs, extracted) | the window scales as 1/Q; without it the extracted window at ss_hot (6.93%) held only a third of the dies between two codes. It costs 1.7 dB of free-running phase noise (schematic), a quarter of the free-running tank amplitude (a differential peak of 223 mV against 299 mV at tt, extracted, from the trim) and start-up time (t90 at ss_hot 61.9 ns extracted, CI, against 55.8 ns on the third build) |
| Bank branches biased from a divider, off at about half the supply and on at about 0.35 V | an off branch held at vdd swung to 2.2 V across its switch, past the kit's 1.95 V |

The tail stays a square-law device on the mirror's bias, so its mean current rises with the drive and
the power follows the injection: 0.98 mW at ss_hot and 1.42 mW at ff_cold (extracted, CI). A class-C
tail, the injection device on a DC sink from the mirror with its source held by a MIM, fixes the mean
current and drew 0.72 mW at tt on the schematic, but every size tried lost 3.10 GHz at ff_cold, so it was
not kept (design notes, Class-C tail).

## Against a static CML divider

A static CML divide-by-2 (two latches, bench/reference, `make reference`) was sized in this kit to the
same drive (400 mVpp single-ended from 100 ohm), load (30 fF a side), swing (300 mVpp) and band. Its
least power that still divides 3.30 and 3.10 GHz is 0.259 mW at tt and 0.247 mW at ss_hot (schematic,
without wire loads or mismatch). This divider draws 1.16 mW at tt and 0.98 mW at ss_hot on its
extracted core (CI), about four times as much. It does not save power against a static divider in this kit,
and at this frequency the static divider did not miss timing when slow and hot. What this divider
offers instead is a narrow-band divider whose own noise is suppressed by the injection (the estimate
above), and an input that needs only 150 mVpp at 3.20 GHz. The static divider's figures are from the
schematic, so its layout will cost it some margin, but not a factor of four.

## What was not run

- The supply, relock and noise figures are from the schematic at tt only.
- The static CML divider was run at tt and ss_hot only, on the schematic.
- The lock-in map and the locked output, start-up, duty and f0-against-code plots were drawn from the
  third build's runs (2026-12-23) and were not redrawn for the fourth build, whose tank resistor widens
  the window and lowers the amplitude. The layout picture is of the fourth build.
- The mismatch run of power at ff_cold (`make mismatch`) is recorded in the design notes; the crossings
  are run on the schematic only.
- The model's parameter files come from one set of block runs a corner at the nominal die; no mismatch
  sample was run for them.

## Plots

The plots below, except the layout, show the third build. doc/plot_datasheet.py drew them from the run
folders of `make plot-runs` (2026-12-23, extracted core) and `make map` (`make plots`); each names its
folders in small print. In the lock-in map the model's curve is from the third build's
model/params/ilfd_params_tt.svh, the transistors' edges at 400 mVpp from the edges bench
of the CI run of commit 9ad85fd (its log copied to build/map), and those at 250 and 150 mVpp from `make
plot-runs` (3.0922 to 3.2969 GHz and 3.1281 to 3.2625 GHz). At those two amplitudes the model gives
3.1078 to 3.2953 GHz and 3.1391 to 3.2609 GHz.

![Lock-in map at tt](lock_in_map.png)

![f0 against code at every corner](f0_code.png)

![Start-up at tt](startup.png)

![Locked output and duty over mismatch at tt](locked_duty.png)

![Core layout](ilfd_core_layout.png)
