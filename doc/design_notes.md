# Design notes

These notes keep each design failure met while the divider was built, with its cause and fix, and the
measurements that decide the next steps. Every figure here is from the schematic (the five blocks with
estimated wire loads), simulated by ngspice 45 through `signoff sim`, unless it says otherwise. The
sections up to Headroom describe the first build (85 um pair, 66 fF bank units, 0.11 mA buffer); the
sections after it describe the second, which is the one drawn.

## Tail mirror ratio

The first tail, 12.5 times the reference width, drew 0.32 mA instead of 0.25 mA at tt. The tail sits at
about 1.0 V drain voltage while the reference's drain is held near 0.2 V, and at L = 0.25 um channel-length
modulation adds about 25%. The ratio was cut to 10, which gives 0.26 mA free-running at tt.

## Start-up waited for the bias

With 1 pF from vtail to vss and 0.5 pF of coupling capacitor, the first start-up run at tt printed the
failing t90 of 1000 ns: the tank was still growing at 150 ns. The bias reference charges vtail, the gate and
the coupling capacitor from its 20 uA alone, which took about 60 ns, and the seed's ring had decayed to
1e-8 V by the time the tail conducted, so the oscillator grew from almost nothing. Shrinking both
capacitors to 0.2 and 0.3 pF brought t90 to 72 ns at tt.

The fix kept is to return the vtail capacitor to vdd. The supply ramp then lifts vtail by about its final
value, and the reference only trims the last tenth of a volt. With 0.6 pF to vdd, t90 is 31 ns at tt,
39 ns at ss_cold, 47 ns at ss_hot and 21 ns at ff_cold (`signoff sim signoff/ilfd.toml startup`, all four
corners, schematic). The cost is supply coupling: about 45% of a fast vdd step reaches vtail. ss_hot is
7 ns over the 40 ns schematic budget and well inside the 100 ns limit.

## No operating point at zero supply in the slow corner

The start-up run at ss_hot and ss_cold failed its operating point with every node NaN. The bank's inverter
load (nfet_01v8, W = 0.42 um, L = 20 um) sits on the corner of its model bin, and at zero bias in the ss
corner it evaluates to NaN. The load is now L = 15 um. The start-up transient also starts from all nodes
and inductor currents at zero (`uic`), which is what a power-up from a ramp means, so no operating point is
solved at zero supply.

## Bank did not reach the fast corner

The first bank (50 fF units, 0.85 pF fixed) trimmed ff_cold to code 7 with the free-running output still
2.45% high, so ff_cold did not lock at 3.10 GHz. The cause is the spread of the MIM itself: cap high and
cap low move a 10 um plate by +13.6% and -12.6%, and a 4.7 um unit by more, so at one code f0 differs by
12.7% between ss_hot and ff_cold. A 3-bit bank that keeps the nearest code between 1 and 6 must therefore
step by about 2.6% of f0, which is more than the 2.15% of the bank step in the Budgets section of InilockDivider architecture, and its residual can reach 1.3%.

The first build's bank had 66 fF units (5.45 um plates) and 0.85 pF fixed a side. `make bank` runs the trim's kicked
40 ns measurement at every code. Its run on the kept design (schematic) gives the free-running frequency
below, in GHz.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 1.654 | 1.606 | 1.560 | 1.520 | 1.479 | 1.444 | 1.411 | 1.380 |
| ss_cold | 1.664 | 1.615 | 1.569 | 1.528 | 1.488 | 1.453 | 1.419 | 1.388 |
| tt | 1.754 | 1.705 | 1.659 | 1.617 | 1.575 | 1.539 | 1.505 | 1.473 |
| ff_cold | 1.866 | 1.816 | 1.768 | 1.725 | 1.683 | 1.646 | 1.610 | 1.577 |

The step falls from 2.8% at code 0 to 2.1% at code 7, because the bank is binary in capacitance.

## Lock range below its budget

The first tail (24 um, 0.3 pF coupling) gave a transistor lock range of 8.54% at tt, against the 9.5%
budget and the 10% stretch row. Four attempts followed, each an `edges` run at tt on the schematic with its
own copy of the circuit.

| Attempt | Change | Range at tt | Power at tt |
|---|---|---|---|
| A | coupling capacitor 0.3 to 0.5 pF | 8.79% | not run |
| B | as A, tail and reference 1.5 times wider | 9.28% | 1.13 mW |
| D | coupling capacitor 0.6 pF, tail and reference 2 times wider | 9.62% | 1.22 mW |
| E | as B, tail and reference at L = 0.15 um | 9.81% | 1.47 mW, over the 1.44 mW limit |

D is kept. A wider tail at the same current lowers its overdrive, so the 400 mVpp drive cuts it off for
part of each cycle and the 2f0 tail current grows faster than the mean current. E gained range mostly by
drawing more current, since the shorter mirror's channel-length modulation raised the tail current.

## Principal risk: lock edges and trim at every corner

`make risk` bisects both transistor lock edges to 2 MHz at 400 and 150 mVpp at every corner, after the
corner's own trim. Its run on the first build (2026-12-23, schematic, design D) gave the following.

| Corner | Code | f0 after trim | Residual | Edges at 400 mVpp | Range | Edges at 150 mVpp | Range |
|---|---|---|---|---|---|---|---|
| tt | 3 | 1.6167 GHz | +1.04% | 3.0766 to 3.3828 GHz | 9.57% | 3.1922 to 3.2797 GHz | 2.73% |
| ss_hot | 1 | 1.6061 GHz | +0.38% | 3.0797 to 3.3469 GHz | 8.35% | 3.1797 to 3.2438 GHz | 2.00% |
| ss_cold | 1 | 1.6154 GHz | +0.96% | 3.0703 to 3.3828 GHz | 9.77% | 3.1828 to 3.2750 GHz | 2.88% |
| ff_cold | 6 | 1.6095 GHz | +0.59% | 3.0359 to 3.3781 GHz | 10.69% | 3.1531 to 3.2969 GHz | 4.49% |

Every corner locks from 3.10 to 3.30 GHz at 400 mVpp and at 3.20 GHz at 150 mVpp on the schematic. The
range misses the 9.5% budget at ss_hot and tt, and ss_hot clears the band by only 20 MHz below and 47 MHz
above. Half a bank step at ss_hot is about 45 MHz at the input, so the clearance rule of case R2-1 in the design review is
not met at ss_hot, and extraction will add capacitance and move the edges. The codes are 1 to 6 at every corner,
but the slow corners sit on code 1, so a spare code remains below only by the nearest-code rule, not by
margin.

The lock range is the row to work next. The levers left are the pair's common-source capacitance, which
shunts the 2f0 tail current, and the tank Q seen by the pair.

## Shifted windows

The edges bench also prints the bank step at the trimmed code and the window shifted to zero residual,
with its clearance beyond the goal widened by half the step (the README gives the rule). On the first
build, one `signoff sim signoff/ilfd.toml edges --corner tt --at edge_vpp=0.4,0.15` run put tt at code 3
with a 2.58% step, over the 2.2% budget, and a low clearance of -0.05 MHz at 150 mVpp.

`make risk` on the second build (2026-12-23, schematic, floorplan wire estimates) gave the following.
The tt and ss_hot runs started before the bench printed its shifted figures, so theirs are computed
from the printed edges and residual with the step of `make bank` (1.82% at tt, 1.96% at ss_hot).
Clearances are in MHz, and a positive one meets the goal.

| Corner | Code, residual, step | 400 mVpp edges | Shifted | Clearance low, high | 150 mVpp edges | Shifted | Clearance low, high |
|---|---|---|---|---|---|---|---|
| tt | 3, +0.19%, 1.82% | 3.0484 to 3.3469 GHz (9.33%) | 3.0424 to 3.3409 GHz | +28.5, +11.8 | 3.1187 to 3.2828 GHz | 3.1127 to 3.2768 GHz | +58.2, +47.7 |
| ss_hot | 0, -0.20%, 1.96% | 3.0594 to 3.3203 GHz (8.15%) | 3.0659 to 3.3268 GHz | +2.7, -4.6 | 3.1250 to 3.2563 GHz | 3.1315 to 3.2628 GHz | +37.1, +31.4 |
| ss_cold | 0, +0.25%, 1.97% | 3.0422 to 3.3516 GHz (9.67%) | 3.0341 to 3.3435 GHz | +34.3, +11.9 | 3.1094 to 3.2906 GHz | 3.1013 to 3.2826 GHz | +67.1, +51.0 |
| ff_cold | 7, +0.27%, 1.50% | 3.0266 to 3.3594 GHz (10.40%) | 3.0178 to 3.3507 GHz | +58.1, +26.6 | 3.1031 to 3.2984 GHz | 3.0944 to 3.2897 GHz | +81.5, +65.7 |

Only ss_hot misses, above 3.30 GHz at 400 mVpp, as the attempts in Lock window at ss_hot record. The
150 mVpp windows are 1.4 to 2 times as wide as the first build's recorded ones. Part of that is case
RV3 (a locked run whose pin read a little low was failed then and is rescaled and rerun now), and part
is the new bank and pair; no run separates the two.

## Dies between two codes

`make between` holds the trimmed code and scales the fixed MIMs (XCf1, XCf2) until that code's f0 sits
half a step above or below 1.60 GHz. On the first build its tt run (`make between CORNERS=tt`) trimmed to
code 3 at 1.6167 GHz with a 2.58% step, and both dies locked in every case.

Its run on the second build (2026-12-23, `make between`, schematic with floorplan wire estimates) gave
the following at tt and ss_hot, in degrees of drift.

| Corner | Die | f0, residual | 3.10 GHz | 3.20 GHz | 3.30 GHz | 3.20 GHz, 150 mVpp |
|---|---|---|---|---|---|---|
| tt | plus | 1.6158 GHz, +0.99% | 0.0030 | 0.0004 | 0.0015 | 0.00001 |
| tt | minus | 1.5854 GHz, -0.91% | 0.0010 | 0.0001 | 0.0006 | 0.0006 |
| ss_hot | plus | 1.6157 GHz, +0.98% | 0.0021 | 0.0002 | 0.0020 | 0.0002 |
| ss_hot | minus | 1.5843 GHz, -0.98% | 0.0007 | 0.0001 | 692 (unlocked) | 0.0002 |

The minus die at ss_hot loses 3.30 GHz, as its shifted window predicts. The same run's ss_cold and
ff_cold cases read the core's level file after its wire estimates had been removed for the layout, so
they simulated a different schematic and are not kept. The extracted core is run again below.

## Crossings

`make crossings` runs operating, bank, startup and divide at the six crossings of
`bench/crossings.toml`, a configuration that includes signoff/ilfd.toml and adds only corners. CI runs
every configuration under signoff/, so these corners stay out of it.

| Crossing | Process | vdd | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold_nominal | ss | 1.71 V | -40 C | nominal |
| ff_hot_nominal | ff | 1.71 V | 105 C | nominal |
| ss_hot_crossed | ss | 1.71 V | 105 C | low |
| ss_cold_crossed | ss | 1.71 V | -40 C | low |
| ff_cold_crossed | ff | 1.89 V | -40 C | high |
| ff_hot_crossed | ff | 1.71 V | 105 C | high |

Its run on the second build (2026-12-23, `make crossings`, schematic, all six crossings) gave the
following. Every block works at every crossing, so no case was added as a row.

| Crossing | Code, residual, step | Divide drift, follow | Swing | Power | t90 | Tail, gate / pin | Tail drain, sink drain |
|---|---|---|---|---|---|---|---|
| ss_cold_nominal | 3, +0.34%, 1.83% | 0.0004 deg, 90.0 deg | 456 mVpp | 1.225 mW | 34.9 ns | 0.271 mA, 0.867 | 0.850 V, 0.649 V |
| ff_hot_nominal | 3, -0.13%, 1.78% | 0.0001 deg, 90.0 deg | 445 mVpp | 1.040 mW | 40.6 ns | 0.260 mA, 0.868 | 1.021 V, 0.725 V |
| ss_hot_crossed | 7, -0.31%, 1.47% | 0.0001 deg, 90.0 deg | 404 mVpp | 1.032 mW | 34.3 ns | 0.282 mA, 0.853 | 0.924 V, 0.673 V |
| ss_cold_crossed | 7, +0.12%, 1.48% | 0.0006 deg, 90.0 deg | 410 mVpp | 1.225 mW | 30.5 ns | 0.279 mA, 0.850 | 0.849 V, 0.649 V |
| ff_cold_crossed | 0, +0.51%, 2.00% | 0.0010 deg, 90.0 deg | 512 mVpp | 1.438 mW | 33.6 ns | 0.274 mA, 0.876 | 1.116 V, 0.854 V |
| ff_hot_crossed | 0, -0.16%, 1.97% | 0.0001 deg, 90.0 deg | 493 mVpp | 1.037 mW | 50.0 ns | 0.254 mA, 0.881 | 1.022 V, 0.725 V |

The crossed passives move f0 the other way from the transistors, so the trim lands on the far codes
(7 for slow transistors with low MIM, 0 for fast ones with high MIM), each within 0.6% of 1.60 GHz.
The bank therefore covers the crossings too. The slowest start-up, 50 ns at ff_hot_crossed, comes from
the weak pair at 105 C with the bank's full loss, and is within the 100 ns limit.

The divide and startup benches ran again at the six crossings on the extracted core (2026-12-23,
`signoff sim bench/crossings.toml divide startup` at all six with `-j 3`). Every crossing locks and follows the injection, and every start-up is within the limit.

| Crossing | Code, residual | Divide drift | Swing | Power | t90 |
|---|---|---|---|---|---|
| ss_cold_nominal | 3, +0.08% | 0.0022 deg | 463 mVpp | 1.168 mW | 40.1 ns |
| ff_hot_nominal | 3, -0.38% | 0.0002 deg | 463 mVpp | 1.035 mW | 43.8 ns |
| ss_hot_crossed | 6, +0.58% | 0.0001 deg | 393 mVpp | 1.001 mW | 40.9 ns |
| ss_cold_crossed | 7, -0.17% | 0.0012 deg | 419 mVpp | 1.164 mW | 35.3 ns |
| ff_cold_crossed | 0, +0.72% | 0.0017 deg | 518 mVpp | 1.431 mW | 36.1 ns |
| ff_hot_crossed | 0, -0.17% | 0.0004 deg | 503 mVpp | 1.036 mW | 52.0 ns |

## Mismatch at the band ends

`make mismatch` runs the lock bench at ss_hot and ff_cold, once without mismatch and on samples 1 to 10.
`signoff sim` refuses a single sample (`--samples 0, or 2 or more`), so the smallest run is two samples.
Its run on the second build (2026-12-23, `make mismatch`, schematic, ten samples a corner) gave the
following. Every sample trims to the nominal code and locks at 3.10, 3.20 and 3.30 GHz with less than
0.003 degrees of drift.

| Corner | Runs | Residual | Smallest swing | Power |
|---|---|---|---|---|
| ss_hot | nominal | -0.20% | 408 mVpp | 1.010 mW |
| ss_hot | samples 1 to 10 | -0.36 to -0.09% | 374 to 446 mVpp | 0.950 to 1.066 mW |
| ff_cold | nominal | +0.27% | 347 mVpp | 1.430 mW |
| ff_cold | samples 1 to 10 | +0.14 to +0.36% | 312 to 385 mVpp | 1.330 to 1.521 mW |

One sample at ff_cold (sample 6) draws 1.521 mW, over the 1.5 mW that the power_corners row holds at the
nominal corner, and another (sample 3) draws 1.499 mW. Power and swing rise together over the samples,
because the mirror's reference (4.8 um at 0.25 um) sets the tail and the buffer sink alike, so its
threshold mismatch moves every current by the same ratio. The specification holds power at the nominal
corners and duty cycle alone over mismatch, so no row fails, but a die at ff_cold can draw up to about
1.52 mW. A larger reference at the same length would need the tail and the sink to grow with it to
keep their ratios, which the coupling ratio and the common-source node cannot afford, so the reference is
kept.

## Injection calibration drifted toward its 1% bound

The first calibration ran 6 ns of injection with the tank still, and the locked run at 150 mVpp then saw
151.31 mVpp at the pin, 0.87% high and close to the 1% bound. The gate's capacitance moves with the tail
voltage, which swings at 2f0 only once the tank oscillates. The calibration now kicks the tank first and
measures the pin over the last 4 ns of a 12 ns run. Pin amplitudes in the locked runs of the whole sign-off run are now 0.28 to 0.41% above the stated
value (401.1 to 401.6 mVpp, and 150.45 to 150.62 mVpp).

## Tail modulation depth

InilockDivider architecture (Budgets) sets the tail by its modulation depth a = v_gate / Vov at ss_hot, about 1.1. The kept design
drives the tail harder, because the lock range needed it. `make operating` takes an operating point and a
20 ns run with 400 mVpp at the pin, at each corner's trimmed code. Its run (schematic) gives the following,
with Vov taken as the model's Vdsat.

| Corner | Tail current | Vgs - Vth | Vdsat | Gate / pin | a |
|---|---|---|---|---|---|
| tt | 0.271 mA | 65 mV | 97 mV | 0.87 | 1.79 |
| ss_hot | 0.261 mA | 96 mV | 122 mV | 0.89 | 1.46 |
| ss_cold | 0.266 mA | 57 mV | 81 mV | 0.88 | 2.17 |
| ff_cold | 0.288 mA | 47 mV | 77 mV | 0.85 | 2.21 |

The tail runs in moderate inversion, so the square-law figures of the budgets are only a guide. Its depth
is lowest at ss_hot, where the lock range is also narrowest.

## Edges read a garbled figure as a crash

The first edges bench read its figures with a pattern that could run past the end of a line, so a
garbled `edge_drift_deg =` line was read as the next word and crashed the bench with a Python error.
`tests/check_edges.py` found it. The reader now takes one number on the figure's own line and stops the
bench with a plain simulation failure otherwise.

## Headroom

The same `make operating` run (schematic, before the tank swings) gives the headroom that the architecture budgets
at ss_cold and 1.71 V.

| Node | tt | ss_hot | ss_cold | ff_cold | Budget at ss_cold |
|---|---|---|---|---|---|
| ibias pin | 0.982 V | 0.994 V | 1.055 V | 0.975 V | at most 1.21 V |
| tail drain (common source) | 1.025 V | 0.938 V | 0.860 V | 1.132 V | at least 0.6 V |
| buffer sink drain (ibuf) | 0.755 V | 0.663 V | 0.640 V | 0.847 V | at least 0.3 V |

Power at ff_cold is 1.477 mW while locked, inside the 1.5 mW limit but over its 1.32 mW budget in the architecture,
because the wider tail's rectified current grows most where the devices are fastest.

## Bank step too large for a die between codes

The first bank stepped 2.9 to 3.0% at ss_hot, so a die whose MIM fell between two codes could be left
1.45% off 1.60 GHz, which the 8.35% window at ss_hot could not hold (case RV1 of the design review). A
3-bit binary bank steps most at its lowest code, where the total capacitance is least, and ss_hot trims
there. The span must still cover the spread of f0 between ss_hot and ff_cold at one code, which is
12.8% and comes almost wholly from the MIM's cap corners (a 10 um plate moves by +13.6% and -12.6%).

With 47 fF units (4.57 um plates, a 5 um switch a unit) the step at code 0 is 2.0%, and 0.93 pF of
fixed MIM a side (two 10.62 um plates across the tank) puts ss_hot at code 0 and ff_cold at code 7,
each within 0.3% of 1.60 GHz. The spread then leaves about 1% of span to spare at each end, so every
die between ss_hot and ff_cold has a code within half the local step. `make bank` on the second build
(2026-12-23, schematic, floorplan wire estimates) gives the free-running frequency below, in GHz.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 1.5968 | 1.5654 | 1.5346 | 1.5066 | 1.4781 | 1.4530 | 1.4283 | 1.4056 |
| ss_cold | 1.6040 | 1.5725 | 1.5415 | 1.5134 | 1.4847 | 1.4595 | 1.4346 | 1.4118 |
| tt | 1.6946 | 1.6628 | 1.6315 | 1.6030 | 1.5738 | 1.5481 | 1.5227 | 1.4994 |
| ff_cold | 1.8043 | 1.7719 | 1.7400 | 1.7109 | 1.6810 | 1.6546 | 1.6284 | 1.6044 |

The trim keeps code 0 at ss_hot (-0.20%, local step 1.96%), code 0 at ss_cold (+0.25%, 1.97%), code 3
at tt (+0.19%, 1.82%) and code 7 at ff_cold (+0.27%, 1.50%). No spare code remains at the two outer
corners, which the bank's budget allows.

## Bank branch loss

The first bank's comment claimed a branch Q near 100 for its 7 um switch. The `bank_q` bench drives
the bank's tank nodes differentially at 1.6 GHz with their DC at vdd and steps the code. Its run at
ss_hot on the second build (`signoff sim signoff/ilfd.toml bank_q --corner ss_hot`, schematic) gives a
bank Q of 251 at code 0 and 69 at code 7, and about 31 for one bit-0 branch (47.9 fF a side added for a
conductance step of a 31st of its susceptance). The switch is sized in proportion to its units, so this
holds for every bit, and the comment now says so. ss_hot trims to code 0, where the bank's loss is least.

## Switch bias drew current at the fast corner

The NMOS inverters that bias the bank's off branches had long diode-connected loads, which drew
20 uA from vdd at ff_cold with every bit on (an operating point of the bank alone at code 7). ff_cold
trims to code 7, so that was 37 uW of the power budget there. A CMOS inverter (a 0.42 um pfet_01v8
pull-up) draws nothing static and lifts an off branch to vdd rather than vdd - Vt, which holds its
switch further off.

## Lock window at ss_hot

The goal is that at every corner the 400 mVpp window, shifted to zero residual, reaches half the local
step beyond 3.10 and 3.30 GHz, and that ff_cold stays under 1.45 mW. ss_hot is the hardest corner,
because its tail has the least depth and its window the least width. Each attempt below is an
`edges` run at ss_hot (`signoff sim signoff/ilfd.toml edges --corner ss_hot`, schematic, on its own
copy of the circuit) and, where the power mattered, a `lock` run at ff_cold. Half the local step at
ss_hot is 31 MHz at the input, so the shifted window must reach 3.069 and 3.331 GHz.

| Attempt | Change | ss_hot window | Shifted window | ff_cold power |
|---|---|---|---|---|
| 1 | new bank, 84 um pair with an even finger count, floorplan wire estimates (25 fF a tank node, 20 fF on the common source) | 3.0641 to 3.3203 GHz, 8.01% | 3.0730 to 3.3292 GHz | not run |
| 2 | as 1, 64 um pair | 3.0453 to 3.3078 GHz, 8.20% | 3.0661 to 3.3286 GHz | 1.492 mW |
| 3 | as 2, tail mirror ratio 8 instead of 10 | 3.0453 to 3.3016 GHz, 8.01% | 3.0760 to 3.3323 GHz | not run |
| 4 | as 2, buffer sink 0.10 mA with 2 kohm loads | 3.0578 to 3.3188 GHz, 8.15% | 3.0659 to 3.3269 GHz | 1.467 mW |
| 5 | as 4, CMOS switch bias in the bank (kept) | 3.0594 to 3.3203 GHz, 8.15% | 3.0659 to 3.3268 GHz | 1.430 mW |
| 6 | as 5, coupling MIM 0.9 pF instead of 0.6 pF | 3.0578 to 3.3234 GHz, 8.30% | 3.0641 to 3.3297 GHz | 1.495 mW |

Attempt 5 is kept. Its shifted window clears 3.10 GHz by 2.7 MHz more than half a step, and misses the
half-step margin above 3.30 GHz by 4.6 MHz, so a die at ss_hot whose trimmed f0 falls more than 0.43
of a step (0.84%) below 1.60 GHz loses 3.30 GHz on the schematic. The narrower pair took the common
source from 180 fF to 150 fF (an AC run at tt with the tank nodes held, wire estimate included) and won
0.2% of range. A lower tail current at the same width deepened the modulation but cut the tank's
amplitude, and the pair then switched too softly to mix the injection down, so the window narrowed.
The larger coupling MIM widened the window by 0.15%, but the tail's rectified current rose most at
ff_cold, past the 1.45 mW budget. The window's centre sits 3.6 MHz below twice the trimmed f0,
because the locked tail current is about twice the free-running one and the pair's capacitance moves
with it.

The tail depth a = v_gate / Vdsat at 400 mVpp is 1.45 at ss_hot on the kept design (`make operating`,
schematic: 0.260 mA, Vdsat 122 mV, gate 0.883 of the pin), short of the 1.5 that the budget asks. Six
attempts have not reached the window goal at ss_hot, so it stays open with these figures, and the
extracted core is measured the same way.

## Core layout and its extraction

The first cut of layout/ilfd_core.tcl was drawn at the first build's sizes (84 um pair, 66 fF units,
NMOS diode loads in the switch bias) and passed DRC in the kit's KLayout deck and in Magic's full rules,
and LVS in Netgen (`signoff run signoff/ilfd_core.toml`, 2026-12-23). The second build changed only the
size variables at the top of the script, except for the switch bias, whose three pfet_01v8 pull-ups need
an n-well. They share one well, because three wells 0.41 um apart broke the 1.27 um well spacing, and
they sit right of the off-node drops, because their vdd strap on metal 2 shorted two off nodes to vdd
when the 0.15 um pull-up took the place of the 15 um load.

The drawn core is 44.5 um by 130.8 um. `signoff extract signoff/ilfd_core.toml` on it gives the wiring
capacitance below, in fF.

| Net | Total | Largest couplings |
|---|---|---|
| tail | 50.0 | tankp 15.7, tankn 15.6, vss 14.1, tail gate 4.2 |
| tankp | 74.2 | tankn 28.5, tail 15.7, vss 11.8, bit-2 branch 10.1 |
| tankn | 76.3 | tankp 28.5, tail 15.6, vss 13.5, bit-2 branch 10.0 |
| inj | 28.0 | tail gate 26.2, vss 1.7 |
| vtail | 50.7 | vdd 26.5, vss 14.3, ibias 3.3 |
| ibuf | 4.8 | sink cascode source 3.0, ibias 1.1 |
| tail gate | 54.8 | inj 26.2, vss 20.5, tail 4.2 |

Magic reports a plate-to-plate capacitance for a lone generated cap_mim_m3_1 besides the device itself
(9.5 fF at 10 um, 26.2 fF at 17 um and 3.1 fF for a 5.45 um unit), which accounts for most of the
coupling between the tank nodes and all of that from inj to the tail gate. Whether the kit's MIM model
already holds part of it has not been checked, and signoff simulates the netlist as extracted. The pair's
interdigitated source and drain columns give most of the coupling from tail to the tank nodes.

The tail node as a whole, from an AC run at tt of the divider at the balanced operating point with the
tank nodes held (a scratch deck, not kept), is 227 fF on the extracted core against 133 fF for the
schematic's devices alone, so it is over its 0.15 pF budget. Magic extracts every finger as its own
device with its own diffusion, and the dummies at the ends of the pair are tied to tail. Shorter m1 on
the pair's columns and narrower straps are the levers left; neither has been tried.

Per side, the extracted tank carries about 100 fF more than the floorplan estimate, so with the fixed
MIM of the schematic the extracted core ran two codes low at tt (code 1 at -0.005% in a `core_startup`
run). At 10.02 um plates `make bank` on the extracted core put ss_hot at 1.6130 GHz on code 0 and ff_cold
at 1.6177 GHz on code 7, both high, so the plates were set to 10.16 um (0.85 pF a side), which the
figures below were made with.

The extracted netlist has 132 nfet_01v8 fingers where the schematic has 16 devices, so a 300 ns locked
run takes about five times as long as on the schematic.

## Windows of the extracted core

`make risk` on the extracted core (2026-12-23, `signoff sim signoff/ilfd.toml edges --corner
tt,ss_hot,ss_cold,ff_cold --at edge_vpp=0.4,0.15 -j 4`, the bench's limit then 30 minutes) gave the
figures below. With four corners and a second bench sharing 8 cores, five of its eight runs reached that
limit before their last bisection step. For those the edge given is the last locked frequency of its
log, and the first unlocked one lies at most the bracket given beyond it. Clearances are in MHz against
half the local step at the input, and a positive one meets the goal. The bench's limit is now 60 minutes.

| Corner | Code, residual, step | 400 mVpp edges | Clearance low, high | 150 mVpp edges | Clearance low, high |
|---|---|---|---|---|---|
| tt | 3, -0.03%, 1.59% | 3.0625 to 3.3281 GHz (8.30%) | +11.0, +3.7 | 3.1281 to 3.2625 GHz (brackets 1.5 and 3.1 MHz) | +45.3, +38.1 |
| ss_hot | 0, -0.32%, 1.88% | 3.0828 to 3.3047 GHz (6.93%) | -23.2, -15.2 | 3.1359 to 3.2422 GHz (3.32%) | +23.7, +22.3 |
| ss_cold | 0, +0.24%, 1.88% | 3.0703 to 3.3406 GHz (brackets 1.5 and 3.2 MHz) | +7.2, +2.9 | 3.1313 to 3.2750 GHz (brackets 3.2 and 6.2 MHz) | +46.2, +37.3 |
| ff_cold | 7, +0.21%, 1.31% | 3.0406 to 3.3438 GHz (brackets 1.5 and 3.1 MHz) | +45.0, +16.2 | 3.1187 to 3.2750 GHz (brackets 6.2 and 12.5 MHz) | +66.9, +47.4 |

Every corner locks from 3.10 to 3.30 GHz at its own trim, but ss_hot does so by 17 MHz below and 4.7 MHz
above, and its window shifted to zero residual misses half the local step on both sides. The extraction
took the ss_hot window from 8.15% to 6.93% and the tt window from 9.33% to 8.30%. Most of the loss is the
common-source node, 227 fF extracted against 150 fF with the floorplan estimate, which shunts the 2f0
tail current before the pair can mix it down.

## Dies between two codes, extracted

`make between` on the extracted core (2026-12-23, tt and ss_hot in one `signoff sim ... between` run,
ss_cold and ff_cold in a second with `-j 2`) gave the drifts below, in degrees.

| Corner | Die | f0, residual | 3.10 GHz | 3.20 GHz | 3.30 GHz | 3.20 GHz, 150 mVpp |
|---|---|---|---|---|---|---|
| tt | plus | 1.6127 GHz, +0.79% | 0.0038 | 0.0006 | 0.0033 | 0.0002 |
| tt | minus | 1.5873 GHz, -0.79% | 0.0014 | 0.0001 | 0.0075 | 0.0004 |
| ss_hot | plus | 1.6151 GHz, +0.94% | 1186 (unlocked) | 0.0001 | 0.0054 | 0.0001 |
| ss_hot | minus | 1.5837 GHz, -1.02% | 0.0014 | 0.00002 | 915 (unlocked) | 0.0001 |
| ss_cold | plus | 1.6164 GHz, +1.03% | 0.0072 | 0.0013 | 0.0031 | 0.000002 |
| ss_cold | minus | 1.5849 GHz, -0.94% | 0.0013 | 0.0001 | 0.0032 | 0.0005 |
| ff_cold | plus | 1.6096 GHz, +0.60% | 0.0041 | 0.0029 | 0.0057 | 0.0001 |
| ff_cold | minus | 1.5895 GHz, -0.66% | 0.0013 | 0.0013 | 0.0075 | 0.0004 |

A die at ss_hot whose MIM falls half a step from its code loses one band edge, as the shifted window
predicts: 3.10 GHz when its f0 is high and 3.30 GHz when it is low. Every other corner holds both dies,
and every die locks at 3.20 GHz at 150 mVpp. The first run's ss_cold and ff_cold cases were stopped
before they printed, and the second run's figures are given.

## Unseeded tank started from the operating point

The known-answer deck seeded_start checks that the divider's tank stays still without the 1 mV seed,
which is why every bench seeds it. On the second build its unseeded run grew to 564 mVpp in 60 ns. An
operating point of the same netlist at code 3 puts the off branch of bit 2 0.2 nV out of balance
(v(a2) - v(b2)), now that the CMOS switch bias holds both its nodes at vdd, and the tank grows from that.
With the first build's NMOS-load switch bias and every other block of the second build the deck reads
2e-11 mVpp. The imbalance is a residue of the solver, far below the seed, so the bench design is kept,
and the deck stays in as a listed miss. The start-up run is not affected, because it starts every node
at zero with uic and seeds the tank at the end of the ramp.

A trial of a 0 V source at the inductors' centre tap in the bench fixture (for a tail current probe,
later replaced by probes in the model bench's own netlist copy) made the same deck read 6e-11 mVpp
unseeded and 605 mVpp seeded. Only the node order changed, which supports the reading that the
unseeded start comes from the solver's residue and not from the circuit. The fixture was left as it was,
and the deck stays a listed miss.

## Reference CML divider

The datasheet compares the divider's power with a static CML divide-by-2 in the same kit, run under the
same drive, load, swing and corners. It is a bench reference, not part of the IP, and it is placed in
bench/reference/: cml_divider.sp holds the circuit and cml_divider_bench.sp the testbench, which
`make reference` runs at tt and ss_hot. Two CML D-latches (clock pair, input pair, hold pair and
res_high_po loads, every switching device nfet_01v8) form a master-slave loop with the slave's output
fed back crossed. Each latch's tail is eight copies of a 2 um mirror reference fed by the bench's
reference current Iref from vdd, so Iref is counted in the supply power. Iref also sets the clock
common mode through a res_high_po above the mirror reference, and both clock pins are DC-blocked with
200 fF of cap_mim_m3_1.

One clock pin is driven single-ended with a 400 mVpp sine through 100 ohm, and the other is returned to
ground through its own 100 ohm, so it sits at the same DC common mode. This matches the single-ended
injection of the ILFD. The pin measured 398 to 399 mVpp in every run. Each output has 30 fF to ground.

Every tail setting scales the whole latch with the nominal tail current I (8 Iref): the clock pair is
1 um per 10 uA, the input pair 1 um per 20 uA and the hold pair 1 um per 40 uA, and each load drops
0.6 V at I. The tail itself runs about 5% below 8 Iref because its drain sits lower than the
reference's. The bench runs 12 settings of I from 30 to 85 uA, at 3.30 and 3.10 GHz each. A setting
divides when, after 100 ns, the last 101 rising crossings of the differential output stay within
10 degrees of fin/2 and the output is at least 300 mVpp, both at 3.30 and 3.10 GHz. The table gives
the supply power, the smaller swing and the larger drift of the two frequencies.

| I (uA) | tt power (mW) | tt swing (mVpp) | tt drift (deg) | tt divides | ss_hot power (mW) | ss_hot swing (mVpp) | ss_hot drift (deg) | ss_hot divides |
|---|---|---|---|---|---|---|---|---|
| 30 | 0.110 | 107 | 0.04 | no | 0.105 | 183 | 360 | no |
| 35 | 0.129 | 140 | 0.02 | no | 0.123 | 143 | 360 | no |
| 40 | 0.147 | 168 | 0.03 | no | 0.140 | 153 | 0.01 | no |
| 45 | 0.166 | 193 | 0.03 | no | 0.158 | 189 | 0.01 | no |
| 50 | 0.184 | 217 | 0.09 | no | 0.176 | 218 | 0.01 | no |
| 55 | 0.203 | 242 | 0.06 | no | 0.194 | 244 | 0.01 | no |
| 60 | 0.222 | 264 | 0.11 | no | 0.211 | 268 | 0.01 | no |
| 65 | 0.241 | 285 | 0.04 | no | 0.229 | 290 | 0.01 | no |
| 70 | 0.259 | 304 | 0.03 | yes | 0.247 | 310 | 0.01 | yes |
| 75 | 0.278 | 324 | 0.01 | yes | 0.265 | 329 | 0.01 | yes |
| 80 | 0.296 | 343 | 0.03 | yes | 0.282 | 347 | 0.01 | yes |
| 85 | 0.315 | 362 | 0.01 | yes | 0.301 | 364 | 0.01 | yes |

The least passing power is 0.259 mW at tt and 0.247 mW at ss_hot, both at I = 70 uA, against
1.15 mW and 0.98 mW for the ILFD on its extracted core. The swing at 3.30 GHz sets the threshold at
both corners. The phase follows fin/2 to within 0.2 degrees from 40 uA up, and below 70 uA the output
does not reach 300 mVpp on 30 fF within a cycle. ss_hot passes at the same current as tt with slightly
more swing, and its power is lower by about the supply ratio (1.71 V against 1.80 V). At ss_hot, 30 and 35 uA leave an output that does not follow fin/2, which the drift's failing value of
360 degrees shows.

These figures come from one `make reference` run on the schematic, with two ngspice runs of one
thread each side by side, which took 4 min 22 s. The step of 5 uA puts the true threshold between 65
and 70 uA, at most about 0.02 mW below the figures. ss_cold, ff_cold, mismatch samples, a layout with its
extraction or wire-load estimates, 3.20 GHz, drive below 400 mVpp and phase noise were not run, so the
comparison sets a schematic reference against the ILFD's extracted core.

## Datasheet figures: supply, relock and noise

Three benches give the datasheet its supply sensitivity, relock time and phase noise. Each trims the code
and calibrates the pin through bench/ilfd_measure.inc with one locked 300 ns run at 3.20 GHz and
400 mVpp, then runs its own analysis at the trimmed code (code 5 at tt, f0 1.6139 GHz). They have no spec
rows, so `signoff run` never runs them. You run all three with `make datasheet-runs`, which calls
`signoff sim signoff/ilfd.toml supply_step relock noise --corner tt --schematic -j 3 --out build/datasheet`.
The figures below are from that run, which took 82 s on three cores (supply_step 45 s, relock 82 s,
noise 21 s). Only the schematic at tt was run. There are no extracted runs and no other corners.

Every phase is that of the rising crossings of v(outp) - v(outn) against fin/2,
360 (fin/2)(t_k - t_0 - 2k/fin), as in the include's drift, so a cycle slip shows as a move of 180 degrees
or more.

### Supply step and droop

bench/supply_step.sp locks at 3.20 GHz and 400 mVpp. At 200 ns vdd steps up by 20 mV with a 1 ns edge, and
at 350 ns it droops by 90 mV for 10 ns with 1 ns edges, before returning to the stepped level. The run
ends at 450 ns.

| Figure | Value |
|---|---|
| Output phase against fin/2 before the step (base_phase_deg) | 179.13 deg |
| Spread over the 30 ns before the step (quiet_pp_deg) | 0.0011 deg |
| Peak move after the step (step_peak_deg) | -0.54 deg |
| Settled move, 130 to 150 ns after the step (step_settled_deg) | -0.16 deg |
| Peak-to-peak move during and after the droop (droop_pp_deg) | 8.35 deg |
| Cycle slips (slips) | 0 |
| Pin amplitude before the step (step_pin_mvpp) | 401.1 mVpp |

A negative move is a lag of the output. The phase trace of the same deck, written out in a run with the
step at 150 ns and the droop at 300 ns, shows the peak within 10 ns of the step's edge and the phase
within 0.01 degree of its settled move about 40 ns after it. The vtail MIM returns to vdd (RV5 in
doc/design_review.rst), so the step reaches the tail bias until the reference pulls vtail back. The
droop's move is back within 0.1 degree about 40 ns after the droop begins. The design review's 12.4 degrees was taken at 3.10 GHz, where
the lock is weaker, and this bench runs only at 3.20 GHz.

### Relock after a gap in the injection

bench/relock.sp locks at 3.10 GHz and at 3.30 GHz in two runs at 400 mVpp. The injection stops at 150 ns
and resumes at 180 ns with the same frequency and phase grid. The run ends at 330 ns. The fixture's SIN
source cannot stop, so the deck turns Vinj into a PWL of the same sine, 32 samples a period, held at zero
inside the gap. The gap starts and ends on zero crossings of the input. Each run first calibrates the pin
on a 12 ns run of the same PWL. The output has relocked once its phase stays within 10 degrees of its
value over the last 30 ns. The state is that final phase minus the phase before the gap, from -90 to
270 degrees, so it reads near 0 or near 180.

| Figure | 3.10 GHz | 3.30 GHz |
|---|---|---|
| Relock time after the gap (relock_3g10_ns, relock_3g30_ns) | 1.59 ns | 0.40 ns |
| Lock state after relock (state_3g10_deg, state_3g30_deg) | 0.0 deg | 0.0 deg |
| Phase move during the gap (wander_3g10_deg, wander_3g30_deg) | -707.6 deg | +381.5 deg |
| Spread over the 30 ns before the gap (quiet_3g10_deg, quiet_3g30_deg) | 2e-8 deg | 9e-9 deg |
| Pin amplitude before the gap (pin_3g10_mvpp, pin_3g30_mvpp) | 401.2 mVpp | 401.1 mVpp |

During the gap the output free-runs at f0, 64 MHz above fin/2 at 3.10 GHz and 36 MHz below it at
3.30 GHz, so it ran almost two and about one output cycles away. In both runs it came back 12 and 22
degrees from its old state and returned to that state. The relock time depends on where the gap leaves the
phase. A gap that ends near 90 degrees from both states relocks slowest, and the review's runs relocked
within 10 ns into either state. A user of the divider must therefore expect either state after any loss
of injection.

### Phase noise estimate

ngspice has no periodic noise analysis, and its devices are silent in transient, so bench/noise.sp gives a
linear estimate. At the trimmed code, with no injection and the tail at its DC operating point, a .noise
run from 1 to 2 GHz takes v(tankp,tankn) as output and a test current source across the tank (Itank,
0 A in every transient) as input. The input-referred noise at f0 is then the total noise current density
i_n^2 across the tank. An AC run through the same source gives the tank admittance. Its susceptance
crosses zero at the tank's resonance, and half its slope there is the differential tank capacitance C.
The pair's -gm/2 (from the operating point) is added back to the conductance there, which leaves the
loaded tank with the pair's output conductance as its loss, and gives Rp and the loaded Q. The amplitude A
is the free-running peak differential tank amplitude from the trim's kicked run. The free-running phase
noise is Leeson's

L(df) = 10 log10( i_n^2 Rp^2 / A^2 (f0 / (2 Q df))^2 ) = 10 log10( i_n^2 / (A 4 pi C df)^2 ).

Within the lock window the locked output follows the input's phase noise less 6 dB. The divider's own
noise is suppressed by the injection, to first order by (df / df_lock)^2, with df_lock = 65 MHz, the
output-referred half-window at tt (the extracted 400 mVpp edges of `make risk` give 66 MHz). The added
figures are that suppressed free-running noise.

| Figure | Value |
|---|---|
| Noise current across the tank at f0 (tank_noise_pa) | 6.13 pA/sqrt(Hz) |
| Tank capacitance, differential (tank_c_ff) | 608 fF |
| Resonance at the DC operating point (tank_res_ghz) | 1.597 GHz |
| Loaded Q (tank_q) | 8.25 |
| Parallel resistance, differential (tank_rp_ohm) | 1337 ohm |
| Noise factor against 4kT/Rp (noise_factor) | 3.03 |
| Share of the noise from the inductor loss (coil_share_pct) | 26.8% |
| Share from the kit's poly resistors (poly_share_pct) | 0.36% |
| Free-running phase noise at 1 MHz (free_1mhz_dbc) | -110.4 dBc/Hz |
| Free-running phase noise at 10 MHz (free_10mhz_dbc) | -130.4 dBc/Hz |
| Added by the locked divider at 1 MHz (added_1mhz_dbc) | -146.7 dBc/Hz |
| Added by the locked divider at 10 MHz (added_10mhz_dbc) | -146.7 dBc/Hz |

The added noise is flat, because the free-running noise falls as 1/df^2 and the suppression rises as
df^2. The bench fails its figures if the poly resistors make no noise at the tank, which would make the
estimate optimistic. Here they do, mostly from the off branch of the bank. Note that this is an estimate
with known gaps. The tail's noise is common mode at the balanced DC point and never reaches the tank, so
its down-conversion from 2f0 is missing. No flicker noise is upconverted, so the 1/df^3 region below
1 MHz is absent. The pair's noise is taken at its full balanced gm rather than averaged over its
switching, which overstates it. The buffer's own noise at the output is not included.

## Datasheet plots

`make plot-runs` (2026-12-23, extracted core) ran the bank at every corner, the start-up and locked runs
with their waves at tt, the duty bench on 30 mismatch samples at tt and the edges at 250 and 150 mVpp at
tt. The bank's free-running f0 spans 1.5016 to 1.6865 GHz at tt, 1.4098 to 1.5949 GHz at ss_hot, 1.4185 to
1.6038 GHz at ss_cold and 1.6033 to 1.7878 GHz at ff_cold, codes 7 to 0. The start-up run gave t90 =
35.0 ns and the locked run a duty of 50.0%, the same as the CI rows. The 30 samples' duty ran from 49.5
to 50.7%. The transistors' edges were 3.0922 to 3.2969 GHz at 250 mVpp and 3.1281 to 3.2625 GHz at
150 mVpp. The two wave benches (startup_wave, locked_wave) are the start-up and duty benches with the
wave written; no row reads them.

## Model parameters from block runs

The model (model/ilfd_model.sv) integrates Adler's equation in its strong-injection form, and
bench/model_params.py takes its parameters from runs of the divider at the same corner. Those runs use
a copy of the netlist with a 0 V source between each pair device's sources and the tail node, so the
currents that the pair actually takes (after the common-source node has shunted part of the injection)
can be read. The copy is written by the bench, as the between bench does with the fixed MIM, and the
figures of the rows come from the untouched netlist.

For each amplitude (150, 250 and 400 mVpp) at the trimmed code the bench runs

- a locked run at 3.20 GHz, giving the pair's mean current I0 and the locked tank amplitude,
- a free-running run with the bias reference scaled until the pair's mean current equals the locked I0
  within 1% (at most two corrections), giving f0, the tank amplitude and the pair's in-phase drive,
- an AC run of the inductor at that f0, giving the differential tank capacitance C, and an AC table of
  the inductor from 1.35 to 1.85 GHz,
- forced-tank runs (third attempt, below): the core and buffer with the tank nodes held by two ideal
  sources to vdd plus and minus half a sine, and the injection at twice that frequency. Each 25 ns run
  gives the core's differential admittance G + jB over its last 8 cycles. The tank is held at 0.3, 0.5,
  0.7, 0.9 and 1.1 times the locked amplitude, and the injection's phase is stepped by 30 degrees, at
  1.60 GHz. For each phase the amplitude at which G V cancels the inductor's loss current is taken
  between the two held amplitudes that straddle it, and the frequency at which B, as a capacitance,
  cancels the inductor's susceptance. The two extreme phases and the phases 15 degrees either side of
  them are then run again at the frequency found, and a parabola through each extreme and its
  neighbours gives the window's two ends. That is 91 runs an amplitude.

Q is omega0 C V over the pair's in-phase drive of the free-running tank. The model's centre at each
amplitude is the middle of the forced window, and K is the ratio whose strong-injection half-range
(f0/2Q) K/sqrt(1 - K^2) equals the window's half-width. Every code's f0 is moved by the amount that
moves the trimmed code's free-running f0 to that centre. The pin's amplitude in the forced runs is set
from one calibration run an amplitude and must stay within 3% of the stated one in every run. Checks of
the harmonics, the balance of amplitude and frequency (a saturated core on an inductor whose answer is
known, a loss that nothing balances), the window (its phases, a flipped susceptance, a doubled swing,
an extreme off the phase grid, too few phases), the drift rule, the output phase and the probe are in
tests/check_model_params.py.

### Attempts on the model's edges

Attempt 1 took f0 from the free-running run at the mean locked current, Q from a hard-switched pair
(2/pi of I0 at f0) and K = I2/(2 I0). On the schematic at tt (signoff sim model --schematic), the
model's window was 3.103 to 3.388 GHz against the transistors' 3.0422 to 3.3734 GHz (signoff sim edges
--schematic), 61 MHz off below and 15 MHz above. The free-running run at the same mean current has 25%
less amplitude than the locked one (543 against 724 mV) and none of its injected harmonics, and its f0
sat 38 MHz above the transistors' centre at the input.

Attempt 2 took Q as above and K from the injected 2f0 current, the locked run's 2f0 current at the pair's
sources less the free-running one, both against the square of the tank's phase. The pair's steering
s(theta) was fitted as (ib - ia) = (ia + ib) s(theta), weighted by the tail current. Of the injected
current, c1 - c3 of the fit pulls the phase and c1 + c3 adds to the amplitude, and K was the ratio whose
half-range K/sqrt(1 - K^2) equals that of the two parts. The centre was the free-running f0 moved by the
locked run's own injection phase. On the schematic at tt the edges bench gives the model 3.0406 to 3.3516 GHz against the
transistors' 3.0422 to 3.3734 GHz, so model_low_err_mhz = 1.6 and model_high_err_mhz = 21.9. The change
of locked phase from 3.15 to 3.25 GHz is -26.7 degrees on the transistors and -41.2 in the model
(model_phase_err_deg = 14.5), and the lower edge at 150 mVpp is 3.1359 GHz on the transistors and
3.1188 GHz in the model (17.2 MHz). The model's half-window is 9 MHz narrower than the transistors' and
its centre 12 MHz lower.

On the extracted core at tt (the CI runs of commits ec2f07f and cb32761, which agree) the same method gives the model 3.0828 to
3.2781 GHz against the transistors' 3.0625 to 3.3281 GHz: model_low_err_mhz = 20.3 (met) and
model_high_err_mhz = 50 (missed, limit 25). The phase change from 3.15 to 3.25 GHz is -40.9 degrees on
the transistors and -51.9 in the model (11.0 degrees apart), and the lower edge at 150 mVpp is 3.1281 GHz
on the transistors and 3.1094 GHz in the model (18.8 MHz). The extracted pair steers far more softly than
the schematic one (fitted c3/c1 of -0.05 at 400 mVpp against -0.23), so the pulling part of K falls to
K = 0.52 (0.68 on the schematic) and the model's half-window to 98 MHz against the transistors' 133 MHz.
The locked run's phase at 3.20 GHz is -20.5 degrees, which moves the model's centre 15 MHz below the
transistors'. The steering fit weights by the tail current, and on the extracted core much of the pair's
2f0 current at the sources is the extra source-node capacitance's, which the fit reads as soft steering.
The row stayed in signoff/pending as attempt 2 of 3.

Attempt 3 drops the 2f0 current and the steering fit and measures what the lock window is made of: the
core's fundamental admittance with the tank forced, against the injection's phase (the method above).
Two things made the change. First, the sources' currents are a poor view of what drives the tank: the
differential current at the sources carries the gate currents with the wrong sign, so its quadrature
part was 0.54 of its in-phase part in the extracted free-running run at 400 mVpp, where the true drive of
a tank at its own resonance has none. Second, the locked tank at 400 mVpp swings 22% more than the
free-running one at the same pair current (732 against 601 mV), which fixes K cos(psi) near 0.25, while
the transistors' window needs K/sqrt(1 - K^2) near 0.81 with the measured Q. No one K of the
attempt-2 form gives both. The forced runs hold all of it (mixing, the pair's and the source node's
nonlinear capacitance pumped at 2f0, and the buffer's load) and need no split of the pair's currents.
An exploratory run of the method with 24 phases, eight held amplitudes and two frequency passes, at
400 mVpp on the extracted core at tt, gave a window of 3.080 to 3.334 GHz against the transistors'
3.0625 to 3.3281 GHz; on the schematic it gave 3.073 to 3.386 GHz against 3.0422 to 3.3734 GHz. The bench's
reduced grid (12 phases, five amplitudes, one refinement of each extreme) is the one described above.
On the extracted core at tt, `make params` (2026-12-23, the bench's own grid) gave forced windows of
3.1378 to 3.2608 GHz at 150 mVpp, 3.1067 to 3.2956 GHz at 250 mVpp and 3.0755 to 3.3355 GHz at 400 mVpp,
against the transistors' 3.1281 to 3.2625, 3.0922 to 3.2969 and 3.0625 to 3.3281 GHz (`make plot-runs`
and the CI run of commit cb32761). Its parameter file gives K = 0.619 and Q = 9.73 at 400 mVpp, a
half-range of 130 MHz at the input (98 MHz in attempt 2), and model edges, bisected in Icarus with the
edges bench's functions, of 3.0766 to 3.3344 GHz: 14.1 MHz above the transistors' lower edge and 6.3 MHz
above their upper one, so both rows are met by that figure. The lower edge at 150 mVpp is 3.1391 GHz
against 3.1281 GHz (11.0 MHz), and the phase change from 3.15 to 3.25 GHz is -44.8 degrees against the
transistors' -40.9 (3.9 degrees apart, 11.0 in attempt 2). On the schematic at tt the edges bench gave
the model 3.0688 to 3.3875 GHz against 3.0422 to 3.3734 GHz (26.6 and 14.1 MHz; signoff sim edges
--schematic), so on the schematic the lower edge misses by 1.6 MHz, where attempt 2 met it. The rows are
judged on the extracted core. The edges bench of the CI run of commit 9ad85fd made the same figures
from its own block runs (model_low_err_mhz = 14.06, model_high_err_mhz = 6.25, model_phase_err_deg =
3.91, and 10.94 MHz at 150 mVpp), so both rows are met and model_edge_high has left signoff/pending.

Two faults of the bench were found in its first runs. The forced runs first required the pin to stay
within 3% of the stated amplitude in every run; on the extracted core at 400 mVpp the pin moved from 404
to 413 mVpp with the held amplitude and phase, so the check stopped the bench. The transistor benches
also hold one source amplitude a run, set with the tank locked, and let the pin follow the core's load,
so the forced runs now do the same and print the pin's range. And `make params` passed model_codes=all,
which signoff also writes into each deck as an ngspice parameter, so every deck failed on an undefined
parameter; the setting is now the number 8.

The model's phase slope is still a little steeper than the transistors': the model uses one K for the
pull and the amplitude, so its phase moves faster near the centre for the same edges.

## Coupling MIM fault

tests/faults/coupling_cap_small.patch draws and netlists the coupling MIM at a tenth of its area (5.38 um
square), in the schematic and the layout alike, so DRC and LVS of the patched core still pass (signoff
run signoff/ilfd_core.toml --only drc,lvs on a patched copy). The layout places the small capacitor
under the gate's drop and moves the inj label onto it. On the schematic at tt, make model-lock on the
patched copy printed a model drift of 176.9 degrees at 3.10 GHz and failed, while on the clean project
it prints 0.0005 degrees and passes. The first fault entry reruns lock_3g10 at every corner on the
patched, extracted core.

## Fourth build: tank loss, branch bias and the redrawn core

The third build met every locked row on the extracted core, but its window at ss_hot held only a third
of the dies that fall between two codes, its bank's off switches saw more than the kit's 1.95 V, and its
common-source node carried 227 fF. The fourth build adds a 10 kohm res_high_po across the tank, biases
the bank's branches from a resistor divider, redraws the pair with fewer, wider fingers and its dummies
off the tail node, and runs every transient at a 5 ps step. The runs below were made on 2026-12-24 with
`signoff sim signoff/ilfd.toml BENCH`, with `--schematic` where a figure says schematic.

### Tank resistor (window attempt 7)

At a fixed tail current the window scales as 1/Q, and the loaded Q was the strongest range lever left. A
resistor across the tank lowers Q without drawing DC current, because both tank nodes sit at vdd. It was
sized at ss_hot, where res high makes it largest, against the start-up design target of 75 ns extracted.
The schematic windows below come from the edges bench at 401 mVpp, which left out the model's block runs
(the `edge_model` setting came later). The first two rows have the bank with its off branches at mid,
the last two the final bank.

| Schematic | Corner | Code, residual | 401 mVpp window | Clearance low, high (MHz) |
|---|---|---|---|---|
| 10 kohm, off branches at mid | tt | 5, +0.66% | 3.0156 to 3.3875 GHz (11.62%) | +77.3, +38.0 |
| 10 kohm, off branches at mid | ss_hot | 2, +0.14% | 3.0328 to 3.3531 GHz (10.01%) | +40.2, +17.2 |
| 10 kohm, final bank | tt | 5, +0.65% | 3.0094 to 3.3906 GHz (11.91%) | +83.0, +41.6 |
| 10 kohm, final bank | ss_hot | 2, +0.13% | 3.0297 to 3.3563 GHz (10.21%) | +42.9, +20.7 |

Without the resistor the same schematic locked 9.13% at ss_hot. With it, the schematic's start-up t90
was 34.5 ns at tt, 59.2 ns at ss_hot, 43.3 ns at ss_cold and 20.9 ns at ff_cold, and the lock bench drew
1.18, 1.01, 1.22 and 1.43 mW, with a least swing of 398, 402, 488 and 351 mVpp. The resistor costs no
power, and the lower Q lowers the free-running amplitude and raises the phase noise estimate by about
1.8 dB (Phase noise of the fourth build, below).

### Device voltages

The kit states its 1.8 V nfet model valid to 1.95 V across gate and source or drain and source (SkyWater
PDK documentation, 1.8V NMOS FET). The stress bench (bench/stress.py) reads every MOSFET of the netlist
under test, sorts it into a group by the nets on its terminals, and prints each group's largest
gate-drain, gate-source and drain-source voltage over a locked run at 3.20 GHz and 400 mVpp after trim.
It reads the netlist rather than running as a plain deck, because ngspice cannot test whether a vector
exists, and the extracted core names an internal net `xbank_a0` where the schematic names it
`xbank.a0`. Its rows in signoff/ilfd.toml hold every group at 1.95 V at every corner.

On the third build's extracted core at tt, bit 2 was off and its branch swung 1.44 to 2.19 V with its
switch gate near 0 V, 2.16 V from gate to drain; at 1.89 V and typical process (the crossing
tt_high_supply) it reached 2.26 V. The off branches were then held at mid, about half the supply, from
a res_high_po divider. That cured them (1.36 V at tt on the schematic), but the on switches became the
worst devices: an on branch sits at its pull-down's level behind 50 kohm and picks up the tank's 2f0
common-mode ripple through its MIMs, -0.19 to +0.25 V at tt and -0.37 to +0.45 V at ff_cold with res
and cap crossed. Its gate is the code pin, which the same ripple moves through the switch's gate
capacitance and the 1 kohm drive, so the on switches read 1.98 V at tt and 2.21 V at ff_cold crossed,
and the inverters' nfets 2.07 V. The fix is a second tap of the divider, low, at about 0.35 V, to which
the inverters now pull an on branch. The switch then sees its gate less the ripple around 0.35 V, and
the inverter's nfet sees the code level less 0.35 V.

| Group, largest of the three voltages (V) | tt | ss_hot | ss_cold | ff_cold | ff_cold crossed | tt_high_supply |
|---|---|---|---|---|---|---|
| bank switches, off branches at mid, on at 0 V (schematic) | 1.980 | 1.861 | 1.938 | 2.093 | 2.206 | 2.074 |
| bias inverters, the same (schematic) | 1.948 | 1.787 | 1.831 | 2.070 | 2.063 | 2.043 |
| bank switches, final bank (schematic) | 1.650 | 1.548 | 1.627 | 1.751 | 1.847 | 1.727 |
| bias inverters, final bank (schematic) | 1.612 | 1.467 | 1.512 | 1.716 | 1.699 | 1.690 |
| bank switches, final bank (extracted) | 1.570 | 1.140 | 1.213 | 1.658 | | |
| bias inverters, final bank (extracted) | 1.507 | 0.890 | 0.908 | 1.613 | | |

On the final extracted core the other groups read at most 1.04 V (pair), 1.51 V (tail, drain to source
at ff_cold), 1.27 V (buffer), 1.00 V (mirror) and 1.51 V (the dummies, which share the tail's drain). The crossings are run on the schematic by `make
crossings`. The unseeded known-answer deck seeded_start passed with this bank and the third build's
pair (8e-11 mVpp unseeded), but with the redrawn pair of 8 um fingers and its end dummies it reads
2.78 mVpp (the CI run below) while the deck's operating point puts the tank nodes 3e-15 V apart. The
netlist is symmetric, so the growth is taken to come from the transient solver, as on the second build,
and the deck stays in as a listed miss.

### Common-source node

`make nodes` drives a 1 A AC current into one node at the operating point, with the other probed nodes
and inj held by 1 F and the inductors raised to 1 H so that they drop out, and prints Im(Y)/omega: the
tail node at 3.2 GHz and the tank nodes at 1.6 GHz, all code pins low. The tail-gate figure includes the
coupling MIM, because inj is held.

| Node (fF, tt) | Third build, extracted | Third build, schematic | Fourth build, extracted | Fourth build, schematic |
|---|---|---|---|---|
| tail | 223.3 | 130.1 | 162.1 | 137.2 |
| tankp | 635.6 | 550.6 | 629.8 | 553.0 |
| tankn | 631.1 | 552.6 | 623.1 | 555.3 |
| tail gate | 728.3 | 673.5 | 727.8 | 673.5 |

Most of the third build's excess was an artefact of its dummies: Magic gave each dummy tied to tail the
whole tail diffusion a second time (as = 33.8 um2, ps = 237 um). The fourth build puts the dummies' gates
and outer columns on the guard ring, contacts the tank columns at the top of the fingers and the tail
columns at the bottom, and joins the tail strap to the tail device with two drops instead of six. On a
trial with 2.4 um tail fingers the 159 fF split into 128 fF of pair and tail devices, 8.5 fF of the two
off dummies and 23 fF of wiring, of which about 12 fF is the local-interconnect coupling between each
tail column and its neighbouring drain columns, fixed by the total width. Three layouts were tried
against the 0.15 pF budget, and none met it:

| Attempt | Tail node, extracted | Kept |
|---|---|---|
| 1, 8 um pair fingers, dummies off the node, tail on 1.2 um fingers | 162.1 fF | yes |
| 2, as 1 with tail, reference and sink on 2.4 um fingers | 159.4 fF | no: 2.4 um fingers fall in a model bin with a higher threshold, and the tail's modulation depth at ss_hot fell from 1.84 to 1.52 (`operating`, schematic) |
| 3, drains alternating with one device on both ends, dummies shorted to tankp | 149.1 fF | no: Magic counted the shorted dummy's diffusion twice, so tankp read 661.7 fF against tankn's 623.6 fF |

Dummy gates on their own diffusion inside one guard ring would remove the last 8.5 fF, at a wider pitch
at the pair's ends, and have not been drawn. The extracted tail node stays over its budget by 12 fF, and
the open items list it. The window goals below are met with it.

### Class-C tail (power stretch attempts 1 to 3)

The square-law tail rectifies the injection, so the locked tail draws about twice its free-running
current and the power follows the drive. A class-C tail fixes the mean current instead: the injection
device keeps its coupling MIM and res_high_po gate resistor, its gate resistor is fed from the ibias
line, its source is held by a 1.8 pF MIM (30 um square), and the mirror's output device sinks the DC
current from that source. Three sizes of tail and sink were tried on schematic copies, each with the
10 kohm tank resistor. Attempts 1 and 2 had the bank with its off branches at mid, attempt 3 the final
bank. The windows are from the edges bench at 401 mVpp, the rest from the lock and startup benches.

| Attempt | Tail and sink | Power tt, ss_hot, ff_cold (mW) | tt window, clearance (MHz) | ss_hot window, clearance (MHz) | Least swing tt, ss_hot, ff_cold (mVpp) | t90 tt, ss_hot, ff_cold (ns) | Fails |
|---|---|---|---|---|---|---|---|
| 1 | 48 um | 0.62, 0.60, 0.65 | 9.08%, +32.7, +1.7 | 7.67%, -2.2, -21.6 | 252, 198, 272 | 64.0, 133.9, 34.6 | swing, start-up, 3.10 GHz at ff_cold, both ss_hot margins |
| 2 | 72 um | 0.82, 0.79, 0.85 | 10.55%, +71.7, +8.9 | 9.18%, +41.0, -10.5 | 359, 357, 357 | 42.0, 54.8, 32.7 | 3.10 GHz at ff_cold, the ss_hot margin above 3.30 GHz |
| 3 | 60 um | 0.72, 0.69, 0.75 | 10.21%, +58.8, +11.2 | 8.74%, +27.0, -10.4 | 317, 301, 328 | 33.9, 72.8, 21.6 | 3.10 GHz at ff_cold (its window 3.1031 to 3.4859 GHz), the ss_hot margin above 3.30 GHz |

Every class-C tail lost 3.10 GHz at ff_cold, where its window sits high. A likely reason, not checked by
a run, is that the trim then measures f0 at the same tail current as the locked run, so the window no
longer moves down with the locked current as the square-law tail's does, while ff_cold already trims to
the top code. The power stretch
is therefore bought only at the cost of a locked row, and the design keeps the square-law tail at
1.18 mW (schematic, tt). Three attempts are recorded, so the stretch row stays open with the kept
design's figure; the best power of a class-C attempt was 0.72 mW at tt (attempt 3), over the 0.7 mW goal
even so.

### Faults met in the redraw

The redraw of the pair and mirror met these faults before it passed DRC and LVS, each found by
`signoff run signoff/ilfd_core.toml`.

| Fault | Cause | Fix |
|---|---|---|
| LVS saw 50 nfets against 14, with columns left floating | the generator treats the even columns as sources, the opposite of what the new via placement assumed | the via placement parameters were swapped |
| the reference cascode's gates shorted to casr and vtail | its gate buses no longer lined up with the sink cascode's once their finger heights differed | the reference cascode got its own half-height straps and buses to ibias |
| via2 spacing over the sink | the two casb drops came within 0.2 um of each other over the narrower sink | a single drop where the span is narrow |
| m3 spacing on the vtail drop | the cascode resistor's pad via and the mirror's lower vtail bus via came 0.6 um apart | the mirror row is placed to clear the pad |

The 8 um pair fingers lower the pair's gm a little at tt (2.47 mS against 2.71 mS on the schematic,
`operating`) and raise it at ss_hot (2.21 against 2.17 mS). Start-up holds at every corner (the rows
below). Drawing the off-branch divider's low tap needed the inverters' sources off their guard rings,
so each inverter's ring now reaches vss on its own m2 strip below the source's.

### Windows of the fourth build's extracted core

`make risk` (2026-12-24, extracted core, now with `edge_model=0` and two corners at a time) gave the
windows below. It took 63 minutes on a machine shared with `make params` and `make between`. Every
edge is found to 2 MHz. Clearances are in MHz against half the local step at the input, and a positive
one meets the goal.

| Corner | Code, residual, step | 400 mVpp edges | Clearance low, high | 150 mVpp edges | Clearance low, high |
|---|---|---|---|---|---|
| tt | 3, -0.05%, 1.57% | 3.036 to 3.358 GHz (10.06%) | +37.4, +34.5 | 3.112 to 3.280 GHz | +61.4, +56.5 |
| ss_hot | 0, -0.07%, 1.93% | 3.060 to 3.336 GHz (8.63%) | +7.0, +7.4 | 3.128 to 3.264 GHz | +39.0, +35.4 |
| ss_cold | 0, +0.24%, 1.94% | 3.038 to 3.372 GHz (10.44%) | +38.8, +33.3 | 3.108 to 3.296 GHz | +68.8, +57.3 |
| ff_cold | 7, +0.09%, 1.28% | 3.006 to 3.384 GHz (11.81%) | +76.2, +60.7 | 3.090 to 3.304 GHz | +92.2, +80.7 |

Every shifted window now reaches half the local step beyond both band ends, ss_hot by 7 MHz each side
where the third build missed by 23 and 15 MHz, so the window goal of the design notes' Lock window at
ss_hot is met (attempt 7). The extracted window at tt is 10.06%, which meets the lock_range stretch row.
The extraction still costs about 1.6 points of window at ss_hot (10.21% on the schematic at 401 mVpp)
and 1.9 at tt (11.91%); no run has split that cost between the nodes.

### Dies between two codes, fourth build

`make between` on the extracted core (2026-12-24; tt and ss_hot in one run, ss_cold and ff_cold in a
second after the first was stopped for the CI run) gave the drifts below, in degrees. Every die locks
at every frequency, so the window goal holds for a die whose MIM falls half a step from its code at
every corner.

| Corner | Die | Residual | 3.10 GHz | 3.20 GHz | 3.30 GHz | 3.20 GHz, 150 mVpp |
|---|---|---|---|---|---|---|
| tt | plus | +0.79% | 0.0079 | 0.00001 | 0.0040 | 0.00004 |
| tt | minus | -0.79% | 0.0034 | 0.00002 | 0.0058 | 0.00007 |
| ss_hot | plus | +0.96% | 0.0083 | 0.00006 | 0.0071 | 0.0003 |
| ss_hot | minus | -0.96% | 0.0019 | 0.0002 | 0.0035 | 0.0003 |
| ss_cold | plus | +0.97% | 0.0108 | 0.0008 | 0.0036 | 0.0019 |
| ss_cold | minus | -0.97% | 0.0076 | 0.0040 | 0.0095 | 0.0162 |
| ff_cold | plus | +0.58% | 0.0116 | 0.0000001 | 0.0077 | 0.0000003 |
| ff_cold | minus | -0.56% | 0.0022 | 0.0000001 | 0.0061 | 0.0000001 |

### Crossings, fourth build

`make crossings` (2026-12-24, schematic, seven crossings, 224 s) ran operating, bank, startup, divide
and stress. Every crossing divides and follows the injection, every start-up is within 100 ns and every
device group within 1.95 V. The schematic of a drawn core has no wire capacitance, so at ss_hot_crossed
and ss_cold_crossed its f0 is too high for the bank and the trim stops at code 7 with +3.6% and +3.9%;
the extracted core trims those crossings to code 7 at -0.43% and -0.14%. The startup and lock benches
were therefore run again on the extracted core at the crossings where the schematic was slowest or out
of range (`signoff sim bench/crossings.toml lock startup`).

| Crossing | Schematic: code, residual | Divide drift | t90 schematic | t90 extracted | Worst group, schematic |
|---|---|---|---|---|---|
| ss_cold_nominal | 5, +0.69% | 0.0008 deg | 32.4 ns | | switch 1.58 V |
| ff_hot_nominal | 5, +0.30% | 0.000005 deg | 87.1 ns | 73.0 ns | switch 1.55 V |
| ss_hot_crossed | 7, +3.61% | 0.000006 deg | 21.4 ns | 78.4 ns | switch 1.49 V |
| ss_cold_crossed | 7, +3.87% | 0.0001 deg | 24.1 ns | 30.9 ns | switch 1.54 V |
| ff_cold_crossed | 2, +0.64% | 0.0029 deg | 41.6 ns | | switch 1.85 V, tail 1.82 V |
| ff_hot_crossed | 2, +0.14% | 0.00006 deg | 86.6 ns | 71.3 ns | switch 1.59 V |
| tt_high_supply | 5, +0.60% | 0.000003 deg | 24.9 ns | | switch 1.72 V |

On the extracted core the lock bench at ss_cold_crossed and ss_hot_crossed locked 3.10, 3.20 and 3.30 GHz
(largest drift 0.0088 deg) with a least swing of 348 and 331 mVpp. The start-up at ss_hot_crossed,
78.4 ns extracted, is the slowest of any corner or crossing: it is within the 100 ns limit and over the
75 ns design target, which holds at the four corners. tt_high_supply trims to code 5, so bit 1 is off
at 1.89 V, and its bank switches read 1.72 V.

### Mismatch at ff_cold, fourth build

`make mismatch MISMATCH_CORNERS=ff_cold` (2026-12-24, extracted core, the lock bench on the nominal die
and fixed-seed samples 1 to 10) gave the figures below. Every sample locks 3.10 to 3.30 GHz. Sample 2
draws 1.564 mW, over the 1.5 mW that power_corners holds at the nominal corner, and the open items list
it. The spread is 1.29 to 1.56 mW about a nominal 1.42 mW. Its likely source is the tail's mean
current, which the mirror sets from a four-finger reference, but no run has split it by device, and no
design change has been tried for it.

| Die | Power (mW) | Least swing (mVpp) | Drift at 3.10, 3.30 GHz (deg) |
|---|---|---|---|
| nominal | 1.425 | 356 | 0.0061, 0.0035 |
| 1 | 1.425 | 357 | 0.0064, 0.0033 |
| 2 | 1.564 | 416 | 0.0104, 0.0031 |
| 3 | 1.475 | 382 | 0.0095, 0.0037 |
| 4 | 1.456 | 352 | 0.0053, 0.0060 |
| 5 | 1.408 | 352 | 0.0028, 0.0033 |
| 6 | 1.327 | 321 | 0.0061, 0.0044 |
| 7 | 1.436 | 361 | 0.0018, 0.0030 |
| 8 | 1.446 | 377 | 0.0063, 0.0030 |
| 9 | 1.291 | 309 | 0.0028, 0.0038 |
| 10 | 1.440 | 356 | 0.0096, 0.0045 |

### Transient step and CI time

Every transient used to be `tran 2p` with no largest step, which ngspice takes as a 2 ps ceiling on
every step. The trapezoidal rule runs a tank slow by about (2 pi f0 h)^2 / 12, so the step, not the
error control, sets the frequency error. The comparison below was made on the third build's extracted
core at tt, each from a copy of the tree with only the step changed (`signoff sim signoff/ilfd.toml
lock --corner tt` and `startup`), on a machine shared with other runs.

| Step and largest step | Trimmed f0, code 3 | Drift 3.10, 3.20, 3.30 GHz (deg) | Least swing | Power | t90 | Lock bench | Startup bench |
|---|---|---|---|---|---|---|---|
| 2 ps | 1.59947 GHz | 0.0029, 0.0010, 0.0081 | 379.6 mVpp | 1.1534 mW | 35.003 ns | 438 s | 83 s |
| 5 ps | 1.59912 GHz | 0.0073, 7e-9, 0.0042 | 376.8 mVpp | 1.1492 mW | 35.008 ns | 167 s | 45 s |
| 10 ps | 1.59812 GHz | 0.031, 0.0099, 0.013 | 378.5 mVpp | 1.1484 mW | 35.03 ns | 89 s | 21.5 s |
| 20 ps | 1.59409 GHz | 0.107, 0.078, 0.045 | 386.2 mVpp | 1.1474 mW | not run | 48 s | not run |

At 10 ps the f0 error would move the lock edges about 2.7 MHz at the input, past their 2 MHz
resolution, so 5 ps was kept. The edges bench at tt then gave 3.062 to 3.328 GHz against 3.0625 to
3.3281 GHz at 2 ps, and the model's edges 13.0 and 6.4 MHz off against 14.1 and 6.3 MHz, in 1114 s
against 2287 s. Part of that is the edge search, which now tests three frequencies a step side by side,
so that four serial steps close the 384 MHz bracket to 2 MHz instead of nine. Cutting the model's 273
forced-tank runs to 219 moved its 150 mVpp upper edge by 3 MHz for about 30 s of CI, so the count was
kept. The planted faults keep their rows: lock_150mv does not catch the small coupling MIM, because every
corner still locks 3.20 GHz at 150 mVpp with it (about 2e-8 deg).

The clean-clone CI run of commit 1e2dd8e (2026-12-24, 8 cores, empty HOME) took 1526 s against 4191 s
for the third build, with the core configuration in 61 s, the divider's spec benches in 1029 s and the
three planted faults in 325 s. It closed on 101 passed and 1 failed: seeded_start, which the open items
now list. The clean-clone CI run of commit 899df0f, with that deck listed, gave the same figures and
closed on 101 passed, 0 failed in 1546 s. The README gives each bench's time.

## Fifth build: the drawn divider

The fifth build draws the buffer and a top cell, layout/ilfd.tcl, which sources the core's script and
then places the buffer above the core on its axis. The two tank taps leave the tops of the metal-4 tank
straps, rise past the core and turn in to the buffer's gates, one the mirror image of the other. The
buffer's sink leaves the core's cascode on metal 4 and runs up the core's left side. signoff/ilfd.toml
now lists the divider, ilfd, as its one leaf, extracted flat, and circuit/ilfd.sp has lost its wire-load
estimates. The buffer itself changed in two sizes. Its input devices are 0.26 um long instead of 0.25,
because the generator contacts a gate of 0.26 um at both ends, so that both inputs are tapped from the
same side and the pair is symmetric about the axis like the straps (at 0.25 um it contacts alternate
fingers at alternate ends). Its loads are 1.41 um wide and 7.35 um long instead of 1 by 4.9 um, because
the kit draws res_high_po only at its fixed widths, and the length keeps 1.97 kohm at tt.

### Resistor implant lost in the divider's GDS

The first divider GDS failed LVS with 12 res_generic_po in the layout where the schematic had
res_high_po. The divider's Magic run wrote the core's GDS first and the divider's second, and in the
second write the core's resistor cells had lost their poly resistor implant (86/20), while the buffer's
resistor, written once, kept it. The divider's run now leaves the core's GDS to the core's own Magic run
(`make layout` runs both), and the divider's single write keeps every implant.

### Buffer DRC

Magic and the KLayout deck then found the unconnected gate pads of the buffer's end dummies and the
bottom pads of its input fingers under the metal-1 minimum area (0.067 against 0.083 um2), and the
guard ring's vss via 0.04 um from the dummies' tie. The pads are grown away from the device and the via
moved below the tie. DRC and LVS of the divider then passed.

### LVS of the divider

A configuration of kind models simulates a drawn leaf as extracted but runs no DRC and does not stop on an
LVS mismatch. With the outn load moved to outp, `signoff run` extracted and simulated the divider and only
divide_typical failed (360 deg, because outn had no load), and a fault entry with fails = "lvs" was refused
("not a check that can catch a fault"). So the planted fault runs `signoff extract signoff/ilfd.toml`,
signoff's own LVS match, which prints "the layout does not match the schematic" on the faulty copy, and
CI ran DRC and LVS of the divider through a second configuration with `--only drc,lvs`, and the open items
carried this as a tool row.

### The drawn divider's own configuration

signoff/ilfd_drawn.toml, of kind analog, now judges the drawn divider whole: DRC, LVS, extraction, the LEF
abstract that layout/ilfd.tcl writes with Magic's `lef write`, one start-up row on the extracted divider
(bench drawn_startup, bench/startup.sp) and the buffer-load fault with fails = "lvs". `signoff run
signoff/ilfd_drawn.toml -j 8` ended SIGNOFF PASS in 45 s (2026-12-24): the LEF check passed 3 of 3, both
spec rows and the fault passed, area 7604.5 um2. The second configuration, its `--only` step in CI and the
tool row were removed, and the buffer-load fault left signoff/ilfd.toml.

### Node probes under two names

The nodes bench probed the tail gate under the schematic name and under the extracted core's flat name,
so that the name a netlist lacked read zero. On the flat divider signoff maps both names onto the one
extracted net, so each probe saw the other's 1 F hold and read 1e15 fF. The flat alias and the
known-answer deck that tested it (nodes_flat) were removed, because signoff's mapping now serves every
view. On the extracted divider at tt the tail reads 162.1 fF, the tank nodes 631.0 and 624.1 fF and the
tail gate 727.9 fF (`make nodes`, 2026-12-24), against 162.1, 629.8, 623.1 and 727.8 fF on the
extracted core under the schematic buffer with its wire-load estimates.

### Tank taps

The taps add 7.05 fF to tankp and 5.80 fF to tankn in the extraction (tankp 72.09 fF and tankn 71.23 fF of
wiring in all, against 65.04 and 65.43 fF on the core alone), against the 5 fF that the schematic had
estimated. tankp couples 0.97 fF to the three code lines, which its tap crosses, and 2.54 fF to ibuf,
whose route passes its tap, against 0.01 and 0.14 fF for tankn, while tankn has 3.2 fF more to vss. In
all tankp carries 0.86 fF more wiring than tankn, about 0.1% of the tank (tankp was 0.39 fF lighter on
the core alone). The sink's route round the core puts 22.8 fF on ibuf,
the buffer's common source, against 3.8 fF on the core alone.

### Coupling fault lost the injection in the divider

The first sign-off run of the drawn divider caught every fault, but its faults took 2521 s against
328 s on the fourth build. The coupling MIM fault moves the core's inj label to the small capacitor, and
the divider's script still labelled inj where the full-size capacitor's top plate had been. So in the
fault's copy the small capacitor's top plate floated, LVS of the divider failed, and the lock runs met a
singular operating point at every stage (54 times at ss_cold), which made them slow. lock_3g10 failed
because no injection reached the tail at all, not because the capacitor was small. The core's script
now records where it labels each port, and the divider labels inj, ibias, tankp and tankn at those
places. The nominal divider's extraction is unchanged, and the fault's copy matches LVS with the small
capacitor between inj and the tail gate.

### Windows and dies between codes on the drawn divider

`make risk` on the extracted divider (2026-12-24, 58 minutes with one corner at a time on a shared
machine) gave 3.034 to 3.356 GHz at tt, 3.058 to 3.332 GHz at ss_hot, 3.036 to 3.368 GHz at ss_cold and
3.004 to 3.380 GHz at ff_cold at 400 mVpp, with clearances beyond half the local step of +36.7 and
+35.3, +6.3 and +6.1, +38.1 and +32.2, and +75.5 and +59.5 MHz. The extracted core under the schematic
buffer had given +37.4 and +34.5, +7.0 and +7.4, +38.8 and +33.3, and +76.2 and +60.7 MHz, so drawing
the buffer cost at most 1.3 MHz of clearance. At 150 mVpp every corner keeps 36 MHz or more.
`make between` (17 minutes) locked both dies at every corner, with the largest drift 0.020 deg
(ss_cold, plus die, 150 mVpp). The datasheet gives both tables.

### Datasheet runs at every corner

The supply-step, relock and noise benches now run at every corner on the extracted divider (`make
datasheet-runs`, 24 minutes on a shared machine). The noise bench became a command bench, because it
reads the pair's gm and the poly resistors' noise by device and the extracted divider renumbers its
devices. It takes each corner's lock half-range from that corner's `make risk` run and stops if that run
trimmed to another code, so a schematic noise run needs a schematic edges run. The supply step moves
the output by -1.39 deg at tt on the extracted divider, where the extracted core under the schematic
buffer gave -0.60 deg and the schematic -0.58 deg; the phase is read at the buffer's output, and why the
drawn divider moves more was not looked into. No run slipped a cycle.

### Unseeded deck passes again

With the fifth build's buffer (0.26 um input devices, 1.41 by 7.35 um loads and an end dummy on each
output) the known-answer deck seeded_start passes: in the clean-clone CI run of 0c0d76c its unseeded tank
reads 0.80 mVpp at 60 ns, against at most 1 mVpp, and its seeded tank 483 mVpp. Nothing failed under its
open item any more, so the row left signoff/pending. The margin is small, and the growth is still taken
to come from the transient solver's residue, as on the second and fourth builds. So that a passing deck
cannot keep an open item, tests/run_cases.py now fails a deck that passes while signoff/pending still
lists it as a known miss.

### Mismatch at ff_cold on the drawn divider

The lock bench at ff_cold on the nominal die and fixed-seed samples 1 to 10 was run again on the extracted
divider (`signoff sim signoff/ilfd.toml lock --corner ff_cold --samples 10 -j 8 --out build/mismatch`,
2026-12-24, the same run as `make mismatch MISMATCH_CORNERS=ff_cold` with more runs at a time). Every
sample trims to code 7 and locks 3.10 to 3.30 GHz. Sample 10 draws 1.511 mW, over the 1.5 mW that
power_corners holds at the nominal corner, so the open item stays; the spread is 1.248 to 1.511 mW about
a nominal 1.424 mW. The samples are not the same dice as on the fourth build's core: the flat divider
numbers its devices otherwise, so a seed draws a different mismatch for each (sample 2, then 1.564 mW,
now draws 1.378 mW). Sample 1 has the least swing, 301.3 mVpp against the 300 mVpp of the swing row,
which the specification holds at the nominal die only. No design change has been tried for either.

| Die | Power (mW) | Least swing (mVpp) | Drift at 3.10, 3.30 GHz (deg) |
|---|---|---|---|
| nominal | 1.424 | 376 | 0.0110, 0.0033 |
| 1 | 1.248 | 301 | 0.0221, 0.0049 |
| 2 | 1.378 | 361 | 0.0085, 0.0039 |
| 3 | 1.488 | 367 | 0.0098, 0.0034 |
| 4 | 1.415 | 373 | 0.0100, 0.0033 |
| 5 | 1.446 | 383 | 0.0104, 0.0039 |
| 6 | 1.449 | 373 | 0.0102, 0.0033 |
| 7 | 1.318 | 340 | 0.0146, 0.0033 |
| 8 | 1.460 | 402 | 0.0073, 0.0036 |
| 9 | 1.349 | 345 | 0.0157, 0.0034 |
| 10 | 1.511 | 404 | 0.0074, 0.0036 |

### CML reference at every corner and on mismatch

The static CML reference now runs through signoff in its own configuration, bench/reference/reference.toml,
at every corner and on ten mismatch samples at ss_hot (`make reference`, 27 minutes). It sweeps the tail
from 40 to 100 uA in 5 uA steps. Its least dividing power is 0.259, 0.247, 0.225 and 0.269 mW at tt,
ss_hot, ss_cold and ff_cold, and every one of the ten samples at ss_hot divides from 80 uA, where they
draw 0.261 to 0.297 mW. A [[cell]] for the reference in signoff/ilfd.toml would have listed a schematic
cell beside the drawn divider, so it moved to a configuration of its own.

## Sixth build: power at ff_cold

ff_cold draws the most power: the nominal die drew 1.424 mW locked at 3.20 GHz with 400 mVpp, against
the 1.5 mW of power_corners, and one of ten mismatch samples drew 1.511 mW (Mismatch at ff_cold on the
drawn divider, above). The goal was at most 1.40 mW at the nominal die, with every locked row still met
at every corner and the windows of `make risk` and `make between` still clearing half the local step.
The core draws 1.177 mW of the 1.424 mW: injection raises the tail's mean current about 2.5 times over
its 0.25 mA free-running, most at ff_cold, where the modulation depth is largest. Each attempt below was
run on a copy of the tree, extracted divider, with `signoff sim signoff/ilfd.toml lock`, `edges --at
edge_vpp=0.4` and `signoff run signoff/ilfd_drawn.toml` (2026-12-24).

| Attempt | ff_cold power | tt window at 400 mVpp | ss_hot clearance, low and high | t90 at ss_hot | Kept |
|---|---|---|---|---|---|
| before: tail 40 fingers, tank resistor 9.8 um | 1.424 mW | 10.06% | 6.3, 6.1 MHz | 62.0 ns | |
| 1: tail 36 fingers (0.9 of the current) | 1.322 mW | 9.81% | 0.98, 5.58 MHz | 77.1 ns | no |
| 2: tail 36 fingers, tank resistor 7.8 um (about 8 kohm) | 1.320 mW | 10.00% | 2.07, 8.59 MHz | 81.5 ns | no |
| 3: buffer sink 16 fingers (0.08 mA), loads 9.2 um (about 2.46 kohm) | 1.387 mW | core unchanged | core unchanged | 61.3 ns | yes |

Attempt 1 lowered the tail's mean current with it, but the window fell with the current: the stretch row
lock_range at tt fell from 10.06% to 9.81%, ss_hot kept 1 MHz of its half-step clearance, and the start-up
at ss_hot went past the 75 ns design target. Attempt 2 took back the window with a lower loaded Q, as the
tank resistor had done in the fourth build, but at 10.00% the stretch row sat on its limit at the edges'
2 MHz resolution and the start-up at ss_hot went to 81.5 ns. Both buy power with the window, which ranks
before it, so neither was kept.

Attempt 3 leaves the core alone. The buffer passes the tank nearly fully switched when locked (388 mVpp at
tt against 2 I R = 394 mVpp), so its output follows I R. A sink of 16 fingers (four times the reference)
draws 0.08 mA, and loads 1.25 times longer keep I R at 0.2 V, so the output's common mode holds; the
pole moves from about 1.9 to 1.5 GHz into 30 fF, which costs some swing at 1.6 GHz. On the copy the
lock bench drew 1.127, 0.950, 1.150 and 1.387 mW at tt, ss_hot, ss_cold and ff_cold with a least swing of
374, 377, 400 and 357 mVpp (388, 396, 426 and 376 before), and the stress bench split ff_cold's power as
core 1.177, bias 0.038, buffer 0.157 and switch bias 0.015 mW. With the loads drawn whole (Buffer loads
past the divider's top edge, below), the clean-clone CI run of commit 8421830 gave 1.127, 0.951, 1.150 and
1.387 mW and a least swing of 373, 376, 398 and 356 mVpp. The bank's divider (7.5 uA) was the other
lever outside the core, but a half current needs divider segments longer than the off-branch segments
that the core's script allows, for 7 uW.

### Buffer loads past the divider's top edge

The first layout of attempt 3 drew the longer loads, passed DRC and LVS, and kept the divider 170.81 um
high: the script placed the loads and the top edge with a fixed 5.955 um, half the 7.35 um body with its
contact heads, so the new loads ran 1.85 um past the pins and the LEF's outline. The half height is now
computed from the load's length, and the divider is 172.66 um high. The buffer-load fault's patch moved
with that line.

### Mismatch at ff_cold, sixth build

The project's row power_mismatch_ff_cold holds the lock bench's power to 1.5 mW on ten fixed-seed samples at
ff_cold. On the kept design (attempt 3) the extracted divider gave 1.212 to 1.504 mW, sigma 0.097 mW,
about a nominal 1.387 mW (`signoff sim signoff/ilfd.toml lock --corner ff_cold --samples 10`, 2026-12-24,
build/mismatch): sample 1 misses by 4 uW, and every sample locks the band. Power and swing rise together
over the samples (sample 1 at 414 mVpp, sample 10 at 1.212 mW and 297 mVpp), which points at the tail's
mean current, set by the mirror from its four-finger reference; no run has split the spread by device.
The same run on the copy of attempt 1 (tail of 36 fingers, buffer at 0.10 mA) gave 1.205 to 1.354 mW
about a nominal 1.321 mW, every sample locked. The seeds draw a different mismatch on each netlist,
because the flat divider numbers its devices otherwise, so the two spreads are not the same dice.

Attempt 1 would meet the row, but it costs the window: the stretch row lock_range at tt and most of
ss_hot's half-step clearance, which rank before power in this design. A half-step clearance within the
edges' 2 MHz resolution is not one that a run can show. The row therefore stays open with its best
figure on the kept design, 1.504 mW, after three attempts. What is left to try is the mirror's accuracy:
a reference of more or longer fingers, with the tail scaled to keep its 1:10 ratio, would cut the
spread of the tail's current without changing its mean, at the cost of the tail's capacitance and of
the common-source node, which is over its budget already.

### Crossings, sixth build

`make crossings` (2026-12-24) ran operating, bank, startup, divide and stress at the seven crossings on
the schematic (build/crossings), then the lock and startup benches at five of them on the extracted
divider (build/crossings_drawn): the crossings where the schematic's start-up was slowest and those whose
trim lands at a bank end. On the schematic every crossing divides and follows the injection (follow 89.98
to 90.02 deg), the slowest start-up is 86.2 ns at ff_hot_nominal, and the largest device voltage 1.818 V
(bank switches, ff_cold_crossed). As before, the schematic's missing wire capacitance leaves ss_hot_crossed
and ss_cold_crossed at code 7 with +3.8% and +4.1%.

| Crossing | Extracted: code, residual | Drift 3.10, 3.20, 3.30 GHz (deg) | Least swing | Power | t90 extracted | t90 schematic |
|---|---|---|---|---|---|---|
| ff_hot_nominal | 3, -0.37% | 0.013, 0.00001, 0.005 | 369 mVpp | 1.007 mW | 72.4 ns | 86.2 ns |
| ss_hot_crossed | 7, -0.51% | 0.002, 0.0000001, 0.0008 | 333 mVpp | 0.972 mW | 78.5 ns | 20.8 ns |
| ss_cold_crossed | 7, -0.22% | 0.010, 0.00000001, 0.007 | 351 mVpp | 1.144 mW | 30.6 ns | 23.8 ns |
| ff_cold_crossed | 0, +0.47% | 0.033, 0.0002, 0.022 | 406 mVpp | 1.401 mW | 41.8 ns | 41.0 ns |
| ff_hot_crossed | 0, -0.14% | 0.015, 0.00006, 0.004 | 387 mVpp | 1.006 mW | 71.3 ns | 85.2 ns |

Every extracted crossing locks the band at 400 mVpp and starts within 100 ns. The extracted divider trims
ss_hot_crossed and ss_cold_crossed to code 7 and ff_cold_crossed and ff_hot_crossed to code 0, both ends
of the bank, each with a residual under half its step. ss_hot_crossed's 78.5 ns is again the slowest
start-up of any corner or crossing, over the 75 ns design target and within the limit. The half-step
windows were not run at the crossings.

### Model parameters on the drawn divider

`make params` (2026-12-24, 58 minutes on a loaded machine) rewrote model/params from block runs on the
extracted divider, every code, at the four corners; each file now names the extracted divider as its
source, which bench/model_params.py reads from the netlist's first lines. At tt the file gives f0
1.6001 GHz, Q 8.37 and K 0.644 at 400 mVpp, against 1.6015 GHz, 8.38 and 0.645 from the fourth build's
core, and its forced window of 3.0391 to 3.3614 GHz lies 5.1 and 5.4 MHz above the transistors' edges of
`make risk`. `make map` redrew the lock-in maps from these files (build/map).

### CI time, sixth build

The ten lock samples of power_mismatch_ff_cold took CI past its 30-minute aim: run one configuration
after another, the clean-clone CI run of commit 112b509 took 1975 s, with the divider's configuration at
1767 s. The edges bench, the longest run, starts only after the 30 duty samples and then shared the cores
with the new samples, and ran alone at the end with cores to spare. CI now starts the three
configurations in the background once the layouts are drawn and runs the checks beside them; the
clean-clone CI run of commit 8421830 took 1623 s (doc/benches.md, CI time, gives the split).

### Sweep runs that ran mismatch samples

The first `make sweeps` ran the lock bench with `--at ibias_source=16u,20u,24u` and no `--samples`, and
signoff sim ran ten mismatch samples for each value at each corner as well, because the lock bench now
carries the sample row power_mismatch_ff_cold. The nominal runs were complete and kept; the sample runs
were stopped and moved aside, and doc/sweeps.py refuses a folder with two runs at one value. The sweep
and the extracted crossings now pass `--samples 0`. The first `make rating` stopped before its table,
because signoff sim exits non-zero where a run at a high amplitude misses a stress row, which is what the
rating looks for; the rating's and the sweeps' sim steps now go on, and doc/sweeps.py fails on any run
that printed no figure.

## Seventh build: the class-C tail

The sixth build's square-law tail rectified the injection, so its power followed the drive, the corner and
the mirror's mismatch. The seventh build replaces it by a class-C tail. The injection device keeps its
coupling MIM and its res_high_po gate resistor, but its source sits on a node held by a MIM to vss, and
the mirror's output device sinks the core's DC current from that node. The mean current is then the
sink's, whatever the drive, and the drive narrows the conduction into 2f0 pulses instead. The runs below
were made on 2026-12-25 with `signoff sim`, on the extracted divider unless a figure says schematic.

### Sizing on schematic copies

The schematic lacks about 4% of the drawn tank capacitance, so it cannot judge a bank end or a window
(RV17). The sizing runs therefore used schematic copies with estimated wire loads taken from `make nodes`
(extracted minus schematic): 106 and 99 fF from tankp and tankn to vss, 22 to 25 fF on the tail node and
55 to 70 fF on the injection gate. On the sixth build's square-law tail these copies trimmed within 0.3%
of the drawn divider at every corner and gave windows 0.3 points wider, with half-step clearances at
ss_hot 4 to 6 MHz larger. The copies were run at tt and ss_hot with the lock, startup and edges benches
at 400 mVpp (edges without the model).

| Copy | Power tt, ss_hot (mW) | ss_hot window | ss_hot clearance, low and high (MHz) | t90 ss_hot (ns) |
|---|---|---|---|---|
| the plan's trial: 72 um device (L 0.25) on a 62.4 um sink, gate from ibias, 10 kohm | 0.708, 0.679 | 7.69% | +5.2, -22.3 | 63.0 |
| 96 um device on a 96 um sink | 0.979, 0.940 | 8.81% | +33.2, -14.0 | 54.1 |
| the same with a 7 kohm tank resistor, at L 0.15 | 0.999, (not run) | 9.56% | +41.8, +1.1 | (not run) |
| 60 um device at L 0.15, 1 pF coupling MIM, 4 kohm tank resistor, 84 um sink | 0.898, 0.855 | 10.18% | +47.8, +15.0 | 93.8 |
| 60 um device at L 0.15, 5 kohm, 89 um sink, its gate bias lifted by a MIM to vdd | 0.920, 0.881 | 10.06% | +47.8, +10.8 | 18.9 |

The last three rows lack the tail node's 25 fF of wire load, which is worth about 5 MHz of clearance.

Three results set the design. First, the class-C window sits low: its centre lies 20 to 25 MHz below twice
the trimmed f0 at 400 mVpp, about 8 MHz below at 150 mVpp and 16 MHz below at 250 mVpp, and neither the
source MIM (1.5 to 5.8 pF), the gate bias (0.2 V up), the loaded Q nor the tail node's capacitance moved
that centre by more than 4 MHz. A likely reason that the square-law tail showed no such skew, not checked
by a run, is that its locked current rises with the drive and raises f0 with it, as the class-C copies'
f0 rose 0.6% from 0.28 to 0.40 mA of sink. Only a wider window clears half a step above 3.30 GHz at ss_hot, and each
of the levers that widen it was measured: the sink's current (about 7 MHz for 0.1 mW), the tank
resistor (3 to 6 MHz for each step from 10 to 7, 5, 4, 3 and 2.5 kohm, at no power), a 0.15 um device
(about 5 MHz) and 25 fF less on the tail node (about 5 MHz). A wider device did not help: 96 um gave 1 to
3 MHz less than 72 um at the same sink. Second, the start-up waited for the gate bias (Start-up waited for the injection gate,
below). Third, the mirror at the sixth build's 0.25 um length gave a 7.2% sigma (Mirror accuracy,
below).

### Start-up waited for the injection gate

With the injection gate biased from the ibias node through its 5 kohm resistor, the 20 uA reference had
to charge the 1 pF coupling MIM as well as its own gates. On the schematic copies with a 4 kohm tank
resistor t90 reached 84 to 94 ns at tt, ss_hot and ss_cold, and with 3.5 kohm the tank at tt had not
settled after 150 ns. The same node also carried the gate's 2f0 ripple back onto the pin: 217 mVpp at
tt, which rode on the buffer's cascode gate and lifted the locked output swing by 12%. A MIM from ibias to vdd fixes both. It lifts ibias and
the gate with the supply ramp, as the vtail MIM did in the square-law design, so the sink starts with a
surge of about 1 mA and the tank reaches 90% within 12 to 22 ns, and it shunts the ripple at the pin. A
1.6 pF MIM still left ss_cold at 58 ns; 2 pF (two units of 24 by 21.5 um) holds every corner near 20 ns,
and the vtail MIM is no longer needed. The gate bias is the ibias node itself, as in the plan's trials, so ilfd_bias
has no port of its own for it, and ilfd_core ties ilfd_inject's gatebias pin to ibias.

### Mirror accuracy

The sink's current over 30 fixed-seed mismatch samples at ff_cold (operating point, schematic) had a
sigma of 7.2% with the sixth build's mirror (1.2 um fingers at L 0.25, four for the reference). Doubling
the reference's area by its width gave 5.7%, and by its length 3.6%, so the short-channel term
dominates. The kept mirror uses 2.4 um fingers at L 0.75, two for the reference, and
`make mirror` gives a sigma of 2.1% (0.335 to 0.376 mA about 0.351 mA). With the ibias MIM in place the
longer gates cost no start-up time, and the ibias pin stays at 1.10 V at ss_cold with the reference at
24 uA (`make operating`, schematic), under its 1.21 V budget. The sink's drain sits 67 mV above its Vdsat
at ss_cold and 1.71 V, against the 50 mV of the plan.

### Source MIM

The source MIM is sized by the 2f0 ripple that it leaves on the injection device's source, as a share of
the gate's: that share of the 2f0 drive is lost to degeneration. The ripple bench measures it (bench
ripple), and the project's row source_ripple holds it to 5% at ff_cold with cap low, where the device's
gm is largest against the least capacitance. On a schematic copy, read from its locked waves, 1.5 and
2.9 pF gave 13.3% and 7.0%, so
the MIM is 4 pF, four units of 22.5 um, because the kit draws a MIM at most 30 um on a side. On the
extracted divider the ripple is 4.14% at ff_cold and 2.9 to 3.4% at the other corners.

### Attempts on the drawn divider

Each attempt was drawn, passed DRC and LVS in both drawn configurations, and was judged by the edges bench
at 400 mVpp at tt and ss_hot (`signoff sim signoff/ilfd.toml edges --at edge_vpp=0.4 --at edge_model=0`),
ss_hot being the corner where the plan found the least clearance. All three keep the 48 um injection
device at L 0.15, the 1 pF coupling MIM, the 4 pF source MIM and the mirror above.

| Attempt | Tank resistor, sink | Power tt, ss_hot, ss_cold, ff_cold (mW) | tt window | ss_hot window | ss_hot clearance, low and high (MHz) | Kept |
|---|---|---|---|---|---|---|
| 1 | 4 kohm, 36 fingers (0.36 mA) | 0.922, 0.867, 0.852, 0.988 | 10.81% | 9.50% | +41.0, +1.6 | no |
| 2 | 2.5 kohm, 28 fingers (0.28 mA) | 0.765, 0.720, (not run), 0.819 | 10.06% | 8.94% | +24.7, +0.5 | no |
| 3 | 2.5 kohm, 32 fingers (0.32 mA) | 0.844, 0.794, 0.779, 0.904 | 10.69% | 9.50% | +36.9, +6.1 | yes |

The first drawn cut was not drawn at the trials' sizes (72 um on a 62.4 um sink): those were judged on the
schematic copies instead (the first row of the sizing table, 22 MHz short above 3.30 GHz at ss_hot), and
the cut took the copies' best sizes. It was judged by the edges bench at tt and ss_hot and by the lock
bench's trim at every corner, not by `make bank`, which ran on the kept design (Bank ends, below). Attempt
1, the first drawn cut, measured the class-C's own extraction loss: against its schematic copy
with estimated wire loads the window fell by 0.5 points at tt and 0.56 at ss_hot, and the ss_hot
clearance above 3.30 GHz by 6.9 MHz, to +1.6 MHz, within the edges' 2 MHz resolution. Attempt 2 traded
the window for power and missed the same clearance. On the kept design the plain schematic, with no wire loads, gives 12.75% at tt and 11.38% at ss_hot
(edges bench with `--schematic`), so the class-C's own extraction loss is 2.0 and 1.8 points, against the
square-law tail's 1.57 and 1.50. Attempt 3 keeps 6.1 MHz above 3.30 GHz at ss_hot,
three steps of the edge search, with the least sink current of the two sizes tried at this tank
resistor, so it is the kept design. A loaded Q lower than about 6 (2.5 kohm) was not tried: it would widen the window at
no power, but it costs free-running phase noise and tank amplitude, and the locked swing at ss_hot with
the reference at 16 uA is already down to 325 mVpp.

The first attempt's injection device, 60 um in 20 fingers with two tail drops, put 171.2 fF on the
common-source node against the sixth build's 162.1 fF. The device fell to 48 um in 16 fingers, which
loses about 1 MHz of window on the schematic copies, and the tail reaches the pair on one drop with a
thinner strap: 161.1 fF (`make nodes`, extracted, tt), no larger than the sixth build's.

### Faults met in the drawing

| Fault | Cause | Fix |
|---|---|---|
| the source MIM came out 30 um square | the kit's generator clips a MIM to 30 um a side | arrays of units: two by two for the source MIM and one by two for the ibias MIM; the schematic lists the same units, and m4 bridges join the source array's two columns, top plates above and bottom plates below |
| LVS saw the core sink's drains on three nets | at L 0.15 the generator spaces the injection device's fingers 0.48 um apart, so the 16-finger device's source strap ended short of the sink drops placed for 20 fingers | the drops are placed from the strap's own last column, and the script checks that they land on the sink's straps too |
| KLayout and Magic DRC at the buffer sink's casb drops | the narrower buffer sink left two drops 0.78 um apart | one drop where the span is under 2 um |
| the gate line stopped short of the coupling MIM | the line's start assumed the MIM sat on its row's bottom edge, 0.6 um below where it is placed | the line starts from the MIM's own top edge |

### Bank ends

The class-C tail moves f0 at a code (CR2). With the kept sizes the fixed MIM of 10.16 um left ss_hot's
code 0 at -0.14% and ff_cold's code 7 at -0.26%. At 10.13 um, `make bank` gives 1.6016 GHz at ss_hot's
code 0 (+0.10%) and 1.5989 GHz at ff_cold's code 7 (-0.07%), both well inside half their local step.

### Windows, dies between codes and mismatch

`make risk` on the kept design (extracted divider, build/risk, 58 minutes with other runs beside it) gave
every 400 mVpp window, shifted to zero residual, beyond half the local step at both band ends: clearances
of +61.5/+32.1 MHz at tt, +38.5/+6.1 at ss_hot, +69.4/+24.9 at ss_cold and +107.2/+67.5 at ff_cold, and the
tt window of 10.75% meets the stretch row lock_range. At 150 mVpp every clearance is 54 MHz or more.
`make between` (build/between, 16 minutes) locked both dies half a step from their code at every corner
and frequency, the largest drift 0.021 deg. Ten mismatch samples at ss_hot and at ff_cold (build/mismatch)
drew 0.776 to 0.821 mW and 0.878 to 0.946 mW, sigmas of 0.016 and 0.026 mW, against the sixth build's
0.097 mW at ff_cold, so the project's row power_mismatch_ff_cold is now held to 1.0 mW instead of 1.5 mW.

### Coupling fault no longer caught

The planted fault that netlists and draws the coupling MIM at a tenth of its area (7 um square, about
0.1 pF) no longer fails lock_3g10: on the extracted divider with the fault the class-C tail still locked
3.10 GHz at every corner (largest drift 0.026 deg at ss_hot), and the model built from the faulted
schematic still locked 3.10 GHz, because the gate still sees about 0.6 of the pin and the class-C window
is wide. A source MIM drawn at a tenth of its side failed lock_3g10 only at ff_cold on the schematic, and
an injection device ten times too long still locked the band. The fault was rebased to a 2.6 um coupling
MIM, about 15 fF: on the extracted divider it fails 3.10 GHz at tt and ss_hot (drifts 866 and 949 deg),
and the model from its schematic does not lock 3.10 GHz (drift 1110 deg) while it still locks 3.20 GHz,
so the model can be built.

### Crossings, seventh build

`make crossings` (build/crossings and build/crossings_drawn) ran operating, bank, startup, divide and
stress at the seven crossings on the schematic and lock and start-up at five of them on the extracted
divider. Every crossing divides and follows the injection, starts within 21 ns and keeps every device
within 1.95 V (largest 1.78 V, the bank's switches at ff_cold_crossed, schematic). On the extracted divider
every one of the five locks 3.10 to 3.30 GHz, with power 0.77 to 0.87 mW and a least swing of 434 mVpp.
The operating bench reads the core sink's drain 16 mV below its Vdsat at ss_hot_crossed (schematic, DC
operating point): res low lowers the 10 kohm cascode resistor's drop and with it the injection gate's bias,
and ss at 105 C raises the injection device's threshold. The sink is then in triode before the tank swings,
but its current, 0.368 mA, is within 7% of the 0.347 mA at tt, and the lock rows hold there. The plan's headroom
goal, 50 mV at ss_cold and 1.71 V, is met with 67 mV.

### Rating

`make rating` (build/rating) ran the stress bench at ff_cold from 400 to 1200 mVpp: every device stays
within 1.95 V up to 800 mVpp, and at 850 mVpp the bank's switches reach 1.970 V, so the absolute maximum
rating falls from 900 to 800 mVpp. The class-C tank swings further than the square-law one at the same
drive (the switches read 1.70 V at 400 mVpp against 1.66 V), and its power stays near 0.93 mW even at
1.2 Vpp.

### Model parameters at ss_cold

The first `make params` on the kept design wrote an ss_cold file whose 400 mVpp window ran from
1.984 GHz, with K 0.967, so its lock map failed at 325 mVpp. At ss_cold and 400 mVpp only 8 of the 12
injection phases sustain the forced tank, and the refined pass around the lowest one ran nearly straight
(3.006, 3.0285 and 3.0512 GHz at 15, 30 and 45 degrees), so the parabola through them put its vertex far
outside the three points. The extreme now keeps the best of the three where the vertex lies beyond them,
which gives 3.006 GHz against the transistors' 3.010 GHz (`make risk`), and tests/check_model_params.py
holds that case in both orders and for a maximum.

### CI time, seventh build

The clean-clone CI run of commit cd6a877 (2026-12-25, 8 cores, empty HOME) took 1343 s and closed on 178
passed, 0 failed, with every configuration ending SIGNOFF PASS: the divider's configuration 1340 s (spec
benches 1170 s, faults 170 s), the core's 159 s and the drawn divider's 160 s, all three beside the
checks. The seventh build adds the ripple bench, one lock-length run at ff_cold, and its four known-answer
decks, a few seconds. It ran 280 s faster than the sixth build's 1623 s; no run has split that gain by
bench.
