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
                 │  ilfd_bank: fixed MIM + 3 switched MIM bits ◄── code2..code0
                 │  ilfd_pair: cross-coupled nfet_01v8
                 │           │ tail                    tankp/tankn ──► ilfd_buffer ──► outp/outn (30 fF each)
  inj ──► ilfd_inject: Cc ─► tail nfet_01v8 ◄─ res_high_po ◄─ vtail                       ▲ ibuf
ibias ──► ilfd_bias: NMOS cascode mirror ──────────────────► vtail, ibuf ─────────────────┘
```

Every figure below says where it comes from: the extracted core (the drawn core's transistors with the
capacitance that Magic extracts, under the schematic buffer with its estimated wire loads), the schematic,
or the model. Figures marked "CI" come from the clean-clone CI run of commit 9ad85fd on 2026-12-23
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
trim keeps code 3 at tt (-0.03%), 0 at ss_hot (-0.32%) and ss_cold (+0.24%), and 7 at ff_cold (+0.21%),
with a local step of 1.59, 1.88, 1.88 and 1.31% (extracted, CI).

## Results

Corners: tt (1.80 V, 27 C), ss_hot (ss, 1.71 V, 105 C, res and cap high), ss_cold (ss, 1.71 V, -40 C,
res and cap high) and ff_cold (ff, 1.89 V, -40 C, res and cap low). Lock means that the output drifts
less than 10 degrees against the injection over the last 100 output cycles of a 300 ns run.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| divide_typical, drift at 3.20 GHz, 400 mVpp | at most 10 deg | 0.0001 | | | | extracted, CI |
| lock_3g10, drift | at most 10 deg | 0.003 | 0.003 | 0.004 | 0.003 | extracted, CI |
| lock_3g20, drift | at most 10 deg | 0.001 | 0.0003 | 0.0002 | 0.001 | extracted, CI |
| lock_3g30, drift | at most 10 deg | 0.008 | 0.007 | 0.008 | 0.007 | extracted, CI |
| lock_150mv, drift at 3.20 GHz, 150 mVpp | at most 10 deg | 0.0007 | 0.0001 | 0.0005 | 0.00003 | extracted, CI |
| startup, t90 from the supply ramp | at most 100 ns | 35.0 | 55.8 | 45.7 | 24.2 | extracted, CI |
| swing, smallest locked output | at least 300 mVpp | 380 | 405 | 409 | 360 | extracted, CI |
| duty, 30 mismatch samples at tt | 44 to 56% | 49.5 to 50.7 | | | | extracted, CI |
| power at tt | at most 1.44 mW | 1.15 | | | | extracted, CI |
| power_corners | at most 1.5 mW | 1.15 | 0.98 | 1.18 | 1.41 | extracted, CI |
| lock_range (stretch) | at least 10% | 8.30 | | | | extracted, CI, missed |
| power_stretch (stretch) | at most 0.7 mW | 1.15 | | | | extracted, CI, missed |

### Lock edges, transistors and model

The transistors' edges are bisected to 2 MHz by the edges bench, and so are the model's, with the same
lock rule. Every figure in this table is from the edges bench at tt in the CI run of commit 9ad85fd:
the transistors on the extracted core, and the model built from that bench's own block runs of the
extracted core (the third method of the design notes, forced-tank runs) and bisected in Icarus. The
model file model/params/ilfd_params_tt.svh, from `make params` on 2026-12-23, gives the same edges.

| Figure | Transistors | Model | Error | Limit | Source |
|---|---|---|---|---|---|
| Lower edge at 400 mVpp | 3.0625 GHz | 3.0766 GHz | 14.1 MHz, met | at most 25 MHz | extracted, CI; model |
| Upper edge at 400 mVpp | 3.3281 GHz | 3.3344 GHz | 6.3 MHz, met | at most 25 MHz | extracted, CI; model |
| Lower edge at 150 mVpp | 3.1281 GHz | 3.1391 GHz | 11.0 MHz | none | extracted, CI; model |
| Change of locked phase, 3.15 to 3.25 GHz | -40.9 deg | -44.8 deg | 3.9 deg | none | extracted, CI; model |

The forced-tank runs themselves give the window that the model is built on: 3.0755 to 3.3355 GHz at
400 mVpp (`make params`, extracted, tt). On the schematic at tt the same method (signoff sim model
--schematic) gave 3.069 to 3.388 GHz against the transistors' 3.0422 to 3.3734 GHz (signoff sim edges
--schematic), 27 and 15 MHz off.

### Model parameters

From `make params` on 2026-12-23 (extracted core, every corner, every code), at 400 mVpp and the
trimmed code. The files in model/params hold f0 at every code and Q and K at 150, 250 and 400 mVpp.

| Corner | Code | f0 (GHz) | Q | K | Window from the forced runs (GHz) |
|---|---|---|---|---|---|
| tt | 3 | 1.6027 | 9.73 | 0.619 | 3.0755 to 3.3355 |
| ss_hot | 0 | 1.6017 | 9.90 | 0.551 | 3.0966 to 3.3104 |
| ss_cold | 0 | 1.6095 | 10.05 | 0.642 | 3.0847 to 3.3532 |
| ff_cold | 7 | 1.6023 | 9.75 | 0.682 | 3.0517 to 3.3577 |

### Power by block

At tt, locked at 3.20 GHz with 400 mVpp, the divider draws 1.15 mW (extracted, CI). The pair's mean
current there is 0.517 mA (the edges bench's pair probes, extracted, CI), 0.93 mW at 1.80 V. The buffer's
0.10 mA sink and the bias branches take the remaining 0.22 mW.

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
| A 10 kohm res_high_po across the tank, loaded Q near 7 instead of 10 | the window scales as 1/Q; without it the extracted window at ss_hot (6.93%) held only a third of the dies between two codes. It costs 1.7 dB of free-running phase noise (schematic), a quarter of the free-running tank amplitude (a differential peak of 223 mV against 299 mV at tt, extracted, from the trim) and start-up time (T90_SSHOT) |
| Bank branches biased from a divider, off at about half the supply and on at about 0.35 V | an off branch held at vdd swung to 2.2 V across its switch, past the kit's 1.95 V |

## Against a static CML divider

A static CML divide-by-2 (two latches, bench/reference, `make reference`) was sized in this kit to the
same drive (400 mVpp single-ended from 100 ohm), load (30 fF a side), swing (300 mVpp) and band. Its
least power that still divides 3.30 and 3.10 GHz is 0.259 mW at tt and 0.247 mW at ss_hot (schematic,
without wire loads or mismatch). This divider draws 1.15 mW at tt and 0.98 mW at ss_hot on its
extracted core, about four times as much. It does not save power against a static divider in this kit,
and at this frequency the static divider did not miss timing when slow and hot. What this divider
offers instead is a narrow-band divider whose own noise is suppressed by the injection (the estimate
above), and an input that needs only 150 mVpp at 3.20 GHz. The static divider's figures are from the
schematic, so its layout will cost it some margin, but not a factor of four.

## What was not run

- The supply, relock and noise figures are from the schematic at tt only.
- The static CML divider was run at tt and ss_hot only, on the schematic.
- The lock-in map and the locked output, start-up and duty plots are at tt only; f0 against code is at
  every corner.
- The model's parameter files come from one set of block runs a corner at the nominal die; no mismatch
  sample was run for them.

## Plots

doc/plot_datasheet.py draws these from the run folders of `make plot-runs` (2026-12-23, extracted core)
and `make map` (`make plots`); each names its folders in small print. In the lock-in map the model's
curve is from model/params/ilfd_params_tt.svh, the transistors' edges at 400 mVpp from the edges bench
of the CI run of commit 9ad85fd (its log copied to build/map), and those at 250 and 150 mVpp from `make
plot-runs` (3.0922 to 3.2969 GHz and 3.1281 to 3.2625 GHz). At those two amplitudes the model gives
3.1078 to 3.2953 GHz and 3.1391 to 3.2609 GHz.

![Lock-in map at tt](lock_in_map.png)

![f0 against code at every corner](f0_code.png)

![Start-up at tt](startup.png)

![Locked output and duty over mismatch at tt](locked_duty.png)

![Core layout](ilfd_core_layout.png)
