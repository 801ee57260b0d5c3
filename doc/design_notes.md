# Design notes

These notes keep each design failure met while the divider was built, with its cause and fix, and the
measurements that decide the next steps. Every figure here is from the schematic (the five blocks with
estimated wire loads), simulated by ngspice 45 through `signoff sim`, unless it says otherwise.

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

The bank now has 66 fF units (5.45 um plates) and 0.85 pF fixed a side. `make bank` runs the trim's kicked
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
corner's own trim. This run (2026-12-23, schematic, design D) gave the following.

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

## Extracted wiring of the first core layout

The first cut of layout/ilfd_core.tcl passes DRC in the kit's KLayout deck and in Magic's full rules, and
LVS in Netgen (`signoff run signoff/ilfd_core.toml`, 2026-12-23). The cell is 44.5 um by 138.1 um
(6146 um2). It is tall because each side of the bank is a single column of seven units above its fixed
MIM, which keeps the tank straps straight. For an even common centroid the pair went from 85 um in 17
fingers to 84 um in 16 fingers. `signoff extract` gives the wiring capacitance below, in fF, beside the
part that Magic already reports for the generated devices alone.

| Net | Total | To vss | Largest couplings | Part in the generated devices |
|---|---|---|---|---|
| tail | 59.2 | 14.6 | tankp 20.0, tankn 20.0, gate 4.2 | about 26 of the coupling to the tank nodes |
| tankp | 84.8 | 12.2 | tankn 28.4, tail 20.0, a2 13.5, a1 6.7 | 19.0 of tankn, 12.2 of a2 and 6.1 of a1 |
| tankn | 86.9 | 13.9 | tankp 28.4, tail 20.0, b2 13.4, b1 6.7 | as for tankp |
| inj | 28.0 | 1.7 | gate 26.2 | all 26.2 of gate |
| vtail | 51.4 | 14.8 | vdd 26.5, ibias 3.3, gate 2.6 | 26.2 of vdd |
| ibuf | 4.8 | 0.6 | casb 3.0, ibias 1.1 | none |
| gate (tail device) | 54.8 | 20.5 | inj 26.2, tail 4.2, vtail 2.6 | 26.2 of inj, 7.7 of vss |

Magic reports a plate-to-plate capacitance for a lone generated cap_mim_m3_1 besides the device itself
(9.5 fF at 10 um, 26.2 fF at 17 um and 3.1 fF for a 5.45 um unit), and 0.8 fF between each pair of
adjacent source and drain columns of the bare 34-finger pair, whose m1 and li run the full finger
height. Whether the kit's MIM model already holds part of the plate-to-plate figure has not been checked.
The schematic estimated 10 fF for each tank node and 5 fF for tail, so at a given code the extracted
core will run below the schematic's free-running frequency, and its tail will shunt more of the
injection. Shorter m1 on the pair's columns and narrower straps are the levers for tail; neither has been
tried.

The schematic itself moved with this change. With the pair at 84 um and the core's 10 fF tank estimates
removed, the sign-off run trims tt to code 4, ss_hot to 1, ss_cold to 2 and ff_cold to 7, one code higher
than before at every corner but ss_hot, so ff_cold now sits on the bank's top code. The extracted tank
wiring will pull every corner the other way, by roughly one to two steps, depending on how much of
Magic's MIM plate-to-plate figure is real.
