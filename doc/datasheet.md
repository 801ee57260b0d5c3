# InilockDivider datasheet

InilockDivider is a divide-by-2 injection-locked frequency divider for the clock PLL of a processor core,
in SKY130 (sky130A). It takes the PLL's 3.10 to 3.30 GHz LC VCO signal at one single-ended pin and gives
the PLL's CML divider chain a 1.55 to 1.65 GHz differential clock. The core is an NMOS cross-coupled LC
oscillator at 1.60 GHz whose tail transistor is also the injection device. The tail is class-C: the
injection device's source sits on a node held by a 4 pF MIM, and the bias mirror sinks the core's DC
current from that node, so the mean current is fixed and the injection narrows the conduction into 2f0
pulses. The switching pair mixes those pulses down to f0 and pulls the oscillator into lock. A 3-bit bank
of switched MIM capacitors centres the free-running frequency at each corner, and a small CML buffer
drives the next stage. There is no logic in this IP. The code pins are static, so there is no digital
flow.

```
   vdd ──L 8 nH──┐                     ┌──L 8 nH── vdd      (tank inductor, Q = 10, outside the divider)
               tankp ──────────────── tankn
                 │  ilfd_bank: fixed MIM + 2.5 kohm + 3 switched MIM bits ◄── code2..code0
                 │  ilfd_pair: cross-coupled nfet_01v8
                 │           │ tail                    tankp/tankn ──► ilfd_buffer ──► outp/outn (30 fF each)
  inj ──► ilfd_inject: Cc ─► injection nfet_01v8 ◄─ res_high_po ◄─ ibias
                             │ sink ── 4 pF MIM to vss
ibias ──► ilfd_bias: NMOS mirror ──► core sink (0.32 mA), ibuf ───────────────────────────┘
```

Every figure below says where it comes from: the extracted divider (the drawn divider, core and buffer,
with the capacitance that Magic extracts), the schematic, or the model. Figures marked "sign-off run"
come from `signoff run signoff/ilfd.toml` in the clean-clone CI run of commit cd6a877 (2026-12-25, 8 cores,
empty HOME), which met every binding row, caught every planted fault and ended SIGNOFF PASS. The other runs are named where they are given, and were made on the same design on
2026-12-25. The sixth build's square-law tail is set beside the class-C tail in Class-C and square-law
tails, with figures from the sixth build's own runs.

## Pins

| Pin | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inj | input | 150 to 400 mVpp sine at 3.10 to 3.30 GHz from 100 ohm, DC-blocked inside by a 1 pF MIM |
| ibias | input | 20 uA sunk from the PLL's bias; the pin sits near 1.0 V at tt and carries a 2 pF MIM to vdd inside |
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
trim keeps code 3 at tt (-0.04%), 0 at ss_hot (+0.10%) and ss_cold (+0.32%), and 7 at ff_cold (-0.07%),
with a local step of 1.58, 1.92, 1.93 and 1.29% (extracted divider, sign-off run).

## Absolute maximum rating

| Quantity | Rating |
|---|---|
| Injection amplitude at the pin, locked at 3.20 GHz | 800 mVpp |

Above 400 mVpp the divider still locks and its power hardly moves, but the tank and the bank's switches
swing further. The stress bench ran at ff_cold (1.89 V, -40 C), the corner with the largest device
voltages at 400 mVpp, at rising amplitude (`make rating`, extracted divider, build/rating): every device
stays within the kit's 1.95 V model range up to 800 mVpp, and at 850 mVpp the bank's switches reach
1.970 V. The steps were 50 mVpp from 800 to 1000 mVpp, so the rating is the last step that held. The other
corners run at a lower supply and were not run above 400 mVpp. The sixth build's square-law tail held
900 mVpp; the class-C tank swings further at the same drive.

| Amplitude (mVpp) | Locked | Power (mW) | Pair | Tail | Switches | Inverters | Buffer | Mirror | Other (V) |
|---|---|---|---|---|---|---|---|---|---|
| 400 | yes | 0.904 | 0.892 | 1.190 | 1.703 | 1.629 | 1.101 | 0.995 | 1.852 |
| 600 | yes | 0.915 | 0.900 | 1.364 | 1.821 | 1.695 | 1.141 | 1.155 | 1.854 |
| 800 | yes | 0.924 | 0.907 | 1.548 | 1.941 | 1.763 | 1.205 | 1.316 | 1.855 |
| 850 | yes | 0.926 | 0.908 | 1.593 | 1.970 | 1.780 | 1.220 | 1.346 | 1.885 |
| 900 | yes | 0.928 | 0.909 | 1.637 | 1.998 | 1.796 | 1.236 | 1.370 | 1.936 |
| 950 | yes | 0.930 | 0.911 | 1.679 | 2.024 | 1.812 | 1.251 | 1.389 | 1.984 |
| 1000 | yes | 0.932 | 0.912 | 1.718 | 2.049 | 1.826 | 1.266 | 1.405 | 2.029 |
| 1200 | yes | 0.938 | 0.920 | 1.836 | 2.123 | 1.869 | 1.361 | 1.443 | 2.170 |

## Results

Corners: tt (1.80 V, 27 C), ss_hot (ss, 1.71 V, 105 C, res and cap high), ss_cold (ss, 1.71 V, -40 C,
res and cap high) and ff_cold (ff, 1.89 V, -40 C, res and cap low). Lock means that the output drifts
less than 10 degrees against the injection over the last 100 output cycles of a 300 ns run. Every figure
in this table is from the extracted divider in the sign-off run.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| divide_typical, drift at 3.20 GHz, 400 mVpp (deg) | at most 10 | 0.0012 | | | |
| lock_3g10, drift (deg) | at most 10 | 0.0048 | 0.0051 | 0.0077 | 0.0040 |
| lock_3g20, drift (deg) | at most 10 | 0.0006 | 0.0013 | 0.0016 | 0.0002 |
| lock_3g30, drift (deg) | at most 10 | 0.010 | 0.011 | 0.011 | 0.0039 |
| lock_150mv, drift at 3.20 GHz, 150 mVpp (deg) | at most 10 | 0.0002 | 0.0011 | 0.011 | 0.000005 |
| startup, t90 from the supply ramp (ns) | at most 100 | 15.4 | 21.7 | 20.5 | 12.3 |
| swing, smallest locked output (mVpp) | at least 300 | 474 | 449 | 492 | 501 |
| duty, 30 mismatch samples at tt (%) | 44 to 56 | 47.2 to 50.8 | | | |
| power at tt (mW) | at most 1.44 | 0.844 | | | |
| power_corners (mW) | at most 1.5 | 0.844 | 0.794 | 0.779 | 0.904 |
| model_edge_low, model_edge_high (MHz) | at most 25 | 9.9, 6.5 | | | |
| lock_range, stretch (%) | at least 10 | 10.75, met | | | |
| power_stretch, stretch (mW) | at most 0.7 | 0.844, missed | | | |
| power_mismatch_ff_cold, the project's own, ten samples (mW) | at most 1.0 | | | | 0.878 to 0.946 |
| source_ripple, the project's own (%) | at most 5 | | | | 4.14 |

The project's own rows hold every device's largest gate-drain, gate-source and drain-source voltage over
a locked run at 3.20 GHz and 400 mVpp to 1.95 V, the kit's model range for its 1.8 V devices (extracted
divider, sign-off run). The tail group is the injection device, from the tail node to the sink node, and
the mirror group holds the core sink.

| Group (V) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pair | 0.92 | 0.93 | 0.98 | 0.89 |
| tail | 1.03 | 0.95 | 1.02 | 1.19 |
| bank switches | 1.61 | 1.07 | 1.10 | 1.70 |
| bias inverters | 1.52 | 0.91 | 0.93 | 1.63 |
| buffer input pair | 1.09 | 1.08 | 1.11 | 1.10 |
| mirror, sinks and cascodes | 0.85 | 0.84 | 0.90 | 1.00 |
| other devices (dummies) | 1.73 | 1.61 | 1.63 | 1.85 |

The dummies' figure is that of the buffer's end dummies, whose drains share the outputs and sit at the
output's high level with the gate and source at 0 V, so it follows the supply.

### Windows and dies between codes

The 400 mVpp window, shifted to zero residual, reaches half the local step beyond 3.10 and 3.30 GHz at
every corner, so a die whose MIM falls anywhere between two codes still locks the whole band (`make
risk`, extracted divider, build/risk). The edges are found to 2 MHz. The class-C window sits low against
twice the trimmed f0, by 15 to 16 MHz at tt and ss_hot at 400 mVpp, so the clearance above 3.30 GHz at
ss_hot, 6.1 MHz, is the least of the eight.

| Corner | 400 mVpp window | Clearance beyond half a step, low and high | 150 mVpp window | Clearance at 150 mVpp |
|---|---|---|---|---|
| tt | 3.012 to 3.356 GHz (10.75%) | 61.5 and 32.1 MHz | 3.076 to 3.302 GHz | 97.5 and 78.1 MHz |
| ss_hot | 3.034 to 3.340 GHz (9.56%) | 38.5 and 6.1 MHz | 3.102 to 3.288 GHz | 70.5 and 54.1 MHz |
| ss_cold | 3.010 to 3.366 GHz (11.13%) | 69.4 and 24.9 MHz | 3.070 to 3.320 GHz | 109.4 and 78.9 MHz |
| ff_cold | 2.970 to 3.386 GHz (13.00%) | 107.2 and 67.5 MHz | 3.036 to 3.332 GHz | 141.2 and 113.5 MHz |

`make between` (extracted divider, build/between) scaled the fixed MIMs so that the trimmed code sits half
a step above and below 1.60 GHz (residuals of +-0.79% at tt, +-0.96% at ss_hot and ss_cold, and +0.56 and
-0.58% at ff_cold). Both dies locked 3.10, 3.20 and 3.30 GHz at 400 mVpp and 3.20 GHz at 150 mVpp at every
corner, the largest drift being 0.021 deg (ff_cold, plus die, 3.30 GHz).

### Lock edges, transistors and model

The edges bench finds the transistors' edges to 2 MHz, three frequencies a step, and bisects the model's
to 2 MHz with the same lock rule. Every figure in this table is from the edges bench at tt in the sign-off
run: the transistors on the extracted divider, and the model built from that bench's own block runs of
the extracted divider (forced-tank runs) and bisected in Icarus. The transistors' edge at 150 mVpp is
that of `make risk` above.

| Figure | Transistors | Model | Error | Limit |
|---|---|---|---|---|
| Lower edge at 400 mVpp | 3.0120 GHz | 3.0219 GHz | 9.9 MHz, met | at most 25 MHz |
| Upper edge at 400 mVpp | 3.3560 GHz | 3.3625 GHz | 6.5 MHz, met | at most 25 MHz |
| Lower edge at 150 mVpp | 3.0760 GHz | 3.0922 GHz | 16.2 MHz | none |
| Change of locked phase, 3.15 to 3.25 GHz | -26.6 deg | -33.1 deg | 6.5 deg | none |

The model built there has f0 1.5960 GHz, Q 6.93 and K 0.596 at 400 mVpp. Its f0 at each amplitude is the
centre of the forced-tank window, so the model carries the class-C window's low centre as a shift of f0
with the drive, and its form needed no change for the class-C tail.

### Model parameters

The parameter files in model/params, one a corner for the PLL's own simulations, were written by
`make params` from block runs on the extracted divider, every code (build/params); each file says that it
is generated. They hold f0 at every code and Q and K at 150, 250 and 400 mVpp. At 400 mVpp and the
trimmed code they give:

| Corner | Code | f0 (GHz) | Q | K | Window from the forced runs (GHz) |
|---|---|---|---|---|---|
| tt | 3 | 1.5960 | 6.93 | 0.596 | 3.0210 to 3.3629 |
| ss_hot | 0 | 1.5958 | 7.36 | 0.573 | 3.0400 to 3.3430 |
| ss_cold | 0 | 1.5959 | 7.28 | 0.647 | 3.0060 to 3.3774 |
| ff_cold | 7 | 1.5933 | 6.70 | 0.672 | 2.9709 to 3.4022 |

At tt the forced window lies 9.0 MHz above the transistors' lower edge and 6.9 MHz above their upper
edge (3.012 and 3.356 GHz, `make risk`), within the 25 MHz of model_edge_low and model_edge_high, which
the edges bench judges with its own block runs. Each file's f0 at 400 mVpp lies 4 to 10 MHz below the
free-running f0, which is how the model carries the class-C window's low centre. With each file the model
locks 3.10, 3.20 and 3.30 GHz at the trimmed code (drift at most 0.0006 deg in the same run).

### Power by block

Locked at 3.20 GHz with 400 mVpp, over the last 100 ns (extracted divider, the stress bench in the
sign-off run). The core is the current in the two tank inductors times vdd, the bias is the 20 uA
reference, and the buffer is its pair's drain currents times vdd. The bank's switch bias (its resistor
divider and inverters) is what the total leaves, leakage included. The tank resistor draws no DC current.

| Block (mW) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| core, pair and tail | 0.645 | 0.606 | 0.592 | 0.690 |
| bias reference | 0.036 | 0.034 | 0.034 | 0.038 |
| buffer | 0.151 | 0.144 | 0.143 | 0.160 |
| bank switch bias and leakage | 0.012 | 0.009 | 0.010 | 0.015 |
| total | 0.844 | 0.794 | 0.779 | 0.904 |

The core's current is the sink's, 0.358 mA at tt and 0.365 mA at ff_cold, against 0.52 and 0.62 mA for
the sixth build's square-law tail, whose locked current at ff_cold rose to about 2.5 times its free-running
0.25 mA.

### Power, swing and start-up against the bias reference

The 20 uA bias reference comes from the PLL, and the core's sink and the buffer follow it through the
mirror. The lock and startup benches ran with the reference at 16, 20 and 24 uA at every corner (`make
sweeps`, extracted divider, build/sweeps), each run after its own trim, the lock bench at 400 mVpp: power
locked at 3.20 GHz, the least output swing over the locked runs at 3.10, 3.20 and 3.30 GHz, and t90 from
the supply ramp. Every run locked all three frequencies. The power follows the reference nearly in
proportion, because the sink sets the current, and the start-up hardly moves, because the ibias MIM lifts
the bias with the ramp whatever the reference.

| Power (mW) | 16 uA | 20 uA | 24 uA |
|---|---|---|---|
| tt | 0.715 | 0.844 | 0.980 |
| ss_hot | 0.670 | 0.794 | 0.923 |
| ss_cold | 0.654 | 0.779 | 0.913 |
| ff_cold | 0.771 | 0.904 | 1.046 |

| Least locked swing (mVpp) | 16 uA | 20 uA | 24 uA |
|---|---|---|---|
| tt | 373 | 474 | 572 |
| ss_hot | 341 | 449 | 550 |
| ss_cold | 394 | 492 | 593 |
| ff_cold | 408 | 501 | 594 |

| Start-up t90 (ns) | 16 uA | 20 uA | 24 uA |
|---|---|---|---|
| tt | 15.1 | 15.4 | 15.4 |
| ss_hot | 21.4 | 21.7 | 22.0 |
| ss_cold | 20.4 | 20.5 | 20.5 |
| ff_cold | 12.1 | 12.3 | 12.3 |

![Power and least swing against the bias reference](power_bias.png)

![Start-up against the bias reference](startup_bias.png)

### Power against the injection amplitude

The drive bench locked the divider at 3.20 GHz with 150, 250, 400, 600 and 800 mVpp at the pin, at every
corner (`make sweeps`, extracted divider, build/sweeps/drive), each run after its own trim, with the pin
within 1% above the stated amplitude. Every run locked (largest drift 0.0022 deg, ss_cold at 800 mVpp).
The mean current is the sink's, so from 150 to 800 mVpp the power rises by only 4%, from the buffer and
the pin. The swing here is the output at 3.20 GHz alone, larger than the least swing over the band in the
rows. Above 400 mVpp the divider is outside its operating conditions, and the absolute maximum rating
above bounds it.

| Power (mW) | 150 mVpp | 250 mVpp | 400 mVpp | 600 mVpp | 800 mVpp |
|---|---|---|---|---|---|
| tt | 0.831 | 0.836 | 0.844 | 0.855 | 0.863 |
| ss_hot | 0.781 | 0.789 | 0.794 | 0.804 | 0.812 |
| ss_cold | 0.768 | 0.771 | 0.779 | 0.789 | 0.797 |
| ff_cold | 0.890 | 0.894 | 0.904 | 0.915 | 0.924 |

| Output swing at 3.20 GHz (mVpp) | 150 mVpp | 250 mVpp | 400 mVpp | 600 mVpp | 800 mVpp |
|---|---|---|---|---|---|
| tt | 479 | 504 | 523 | 537 | 547 |
| ss_hot | 469 | 495 | 510 | 523 | 531 |
| ss_cold | 499 | 520 | 537 | 550 | 558 |
| ff_cold | 485 | 512 | 535 | 552 | 562 |

![Power and swing against the injection amplitude](power_drive.png)

### Power over mismatch

The project's row power_mismatch_ff_cold holds the lock bench's power to 1.0 mW on ten fixed-seed mismatch
samples at ff_cold, the corner that draws the most. On the extracted divider (`signoff sim
signoff/ilfd.toml lock --corner ss_hot,ff_cold --samples 10`, build/mismatch) every sample trims to the
nominal die's code and locks 3.10 to 3.30 GHz. At ff_cold the power spreads from 0.878 to 0.946 mW, sigma
0.026 mW (2.8%) about the nominal 0.904 mW, and at ss_hot from 0.776 to 0.821 mW, sigma 0.016 mW about
0.794 mW. The least swing of any sample is 481 mVpp at ff_cold and 433 mVpp at ss_hot. The core sink's own
sigma is 2.1% over 30 samples at ff_cold (`make mirror`, schematic).

| Die | ff_cold power (mW) | ff_cold least swing (mVpp) | ss_hot power (mW) | ss_hot least swing (mVpp) |
|---|---|---|---|---|
| nominal | 0.904 | 501 | 0.794 | 449 |
| 1 | 0.878 | 481 | 0.776 | 434 |
| 2 | 0.945 | 527 | 0.820 | 469 |
| 3 | 0.901 | 493 | 0.792 | 443 |
| 4 | 0.946 | 526 | 0.821 | 469 |
| 5 | 0.933 | 520 | 0.812 | 462 |
| 6 | 0.888 | 491 | 0.784 | 441 |
| 7 | 0.896 | 493 | 0.788 | 442 |
| 8 | 0.903 | 502 | 0.792 | 449 |
| 9 | 0.895 | 498 | 0.788 | 446 |
| 10 | 0.880 | 482 | 0.778 | 433 |

## Class-C and square-law tails

The sixth build carried a square-law tail: the injection device's source on vss and its gate on the
mirror's vtail, 0.25 mA free-running, with a 10 kohm tank resistor and a 2 um by 0.26 um buffer of
2.46 kohm loads. Its figures below are from its own runs on its extracted divider (the clean-clone CI run
of commit 8421830 and the sixth build's `make sweeps`, `make risk` and mismatch runs, 2026-12-24), and the
class-C figures from the runs named above. Power is locked at 3.20 GHz with 400 mVpp unless it says
otherwise.

| Figure | Square-law tail, sixth build | Class-C tail |
|---|---|---|
| Power at tt, ss_hot, ss_cold, ff_cold (mW) | 1.127, 0.951, 1.150, 1.387 | 0.844, 0.794, 0.779, 0.904 |
| Power at tt for 150, 400 and 800 mVpp (mW) | 0.764, 1.127, 2.102 | 0.831, 0.844, 0.863 |
| Power at ff_cold for 150, 400 and 800 mVpp (mW) | 0.877, 1.387, 2.662 | 0.890, 0.904, 0.924 |
| Power over ten samples at ff_cold (mW) | 1.212 to 1.504, sigma 0.097 | 0.878 to 0.946, sigma 0.026 |
| 400 mVpp window at tt, ss_hot | 10.06%, 8.56% | 10.75%, 9.56% |
| Least half-step clearance, ss_hot (MHz) | 6.0 | 6.1 |
| Least locked swing at tt, ss_hot, ss_cold, ff_cold (mVpp) | 373, 376, 398, 356 | 474, 449, 492, 501 |
| Least locked swing at 16 uA, worst corner (mVpp) | 295 (ff_cold) | 341 (ss_hot) |
| Start-up t90 at tt, ss_hot, ss_cold, ff_cold (ns) | 47.2, 61.3, 52.6, 21.1 | 15.4, 21.7, 20.5, 12.3 |
| Free-running noise at 1 MHz, tt (dBc/Hz, estimate) | -109.4 | -109.0 |
| Absolute maximum injection amplitude | 900 mVpp | 800 mVpp |

The class-C tail draws 25% less at tt and 35% less at ff_cold, and its power no longer follows the drive,
the corner or the mismatch of the mirror: over the drive range it moves by 4% where the square-law tail's
moved by a factor of about three. It holds the same half-step clearance at ss_hot from less current
because its loaded Q is lower (6.9 against 8.4 at tt, from the forced-tank runs of the edges bench), and
its start-up is faster because the ibias MIM lifts the bias with the supply. The lower Q costs free-running
phase noise, which the larger tank amplitude nearly wins back, and the larger tank swing costs 100 mVpp of
drive rating.

## Behaviour outside the rows

These figures come from `make datasheet-runs` on the extracted divider at every corner (build/datasheet),
each after its own trim and pin calibration, at 400 mVpp.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Output move after a +20 mV supply step, peak (deg) | -1.16 | -1.17 | -1.19 | -1.01 |
| Output move after the step, settled (deg) | -0.16 | -0.24 | -0.21 | -0.10 |
| Output spread during and after a 90 mV, 10 ns droop (deg) | 7.6 | 7.3 | 8.1 | 7.2 |
| Cycle slips in the step and droop | 0 | 0 | 0 | 0 |
| Relock after a 30 ns gap in the injection at 3.10 GHz (ns) | 0.00 | 0.00 | 1.63 | 0.00 |
| Relock after a 30 ns gap at 3.30 GHz (ns) | 0.00 | 1.94 | 2.83 | 0.13 |
| Lock state after the gap, 3.10 and 3.30 GHz (deg) | 180, 180 | 180, 180 | 180, 180 | 180, 180 |
| Phase wander in the gap, 3.10 and 3.30 GHz (deg) | -533, +550 | -542, +532 | -558, +512 | -532, +558 |

The supply step and droop are applied at 3.20 GHz, the step of 20 mV with a 1 ns edge and the droop of
90 mV for 10 ns, and the phase is that of the buffer's output against fin/2, so it includes the buffer's
own delay. A relock time of 0 ns means that the output was already within 10 degrees of its final phase
at the first crossing after the gap. The droop moves the class-C divider's output about half as far as
it moved the square-law tail's (13.9 deg at tt on the sixth build). The sink's fixed current is the
likely reason, which no run has split out.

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
| Noise current across the tank (pA/sqrt(Hz)) | 6.49 | 7.53 | 5.90 | 5.85 |
| Loaded Q at the DC operating point | 6.05 | 6.66 | 6.45 | 5.57 |
| Differential tank capacitance (fF) | 617 | 616 | 618 | 621 |
| Output-referred lock half-range used (MHz) | 86.0 | 76.5 | 89.0 | 104.0 |
| Free-running, 1 MHz offset (dBc/Hz) | -109.0 | -108.2 | -110.6 | -110.1 |
| Free-running, 10 MHz offset (dBc/Hz) | -129.0 | -128.2 | -130.6 | -130.1 |
| Added by the locked divider, 1 and 10 MHz (dBc/Hz) | -147.6 | -145.8 | -149.6 | -150.4 |
| Share of the noise from the inductor loss (%) | 24.2 | 22.7 | 22.5 | 23.2 |
| Share from the kit's poly resistors (%) | 9.3 | 8.1 | 8.6 | 9.9 |

The estimate leaves out the tail's noise converted from 2f0, flicker upconversion and the buffer's noise,
and takes the pair's noise at its balanced gm. The 2.5 kohm tank resistor raises the poly resistors'
share from about 4.5% on the sixth build.

## Changes from the published divider

The divider is carried over from the tail-injected divider of the thesis "Study and Performance
Characterization of Two Key RF Hardware Subsystems: Microwave Divide-by-Two Frequency Prescalers and
Low Noise Amplifiers" (Kansas State University, 2013), section 2.1 and 3.2.1, measured there at 12% of
6.4 GHz in 0.18 um.

| Change | Why |
|---|---|
| Half the frequency (3.2 GHz in, 1.6 GHz out) | the kit's speed |
| Explicit cap_mim_m3_1 tank capacitance | the published divider lost tank Q in device parasitics |
| Light buffer loading (4 um by 0.26 um input pair, 7.4 fF a side, 4.9 kohm loads, 0.08 mA) | output loading degraded that design |
| A 3-bit switched-MIM centring bank | the kit's corners move f0 by about 13% between ss_hot and ff_cold |
| 1.71 to 1.89 V supply, 20 uA bias reference | the processor's supply and the PLL's bias |
| A class-C tail: the injection device's source held by a 4 pF MIM, the mirror sinking 0.32 mA from it | a square-law tail rectifies the injection, so its power followed the drive (2.66 mW at 800 mVpp at ff_cold) and the mirror's mismatch |
| A 2.5 kohm res_high_po across the tank, the loaded Q at tt about 6.9 (forced-tank runs, extracted) | the window scales as 1/Q, and the class-C window sits 15 to 16 MHz below twice f0, so it needs the width to clear half a step above 3.30 GHz at ss_hot; the resistor costs no power, but free-running phase noise and tank amplitude |
| Bank branches biased from a divider, off at about half the supply and on at about 0.35 V | an off branch held at vdd swung to 2.2 V across its switch, past the kit's 1.95 V |

In the class-C tail the injection device and the current source are one stack: the device's gate is
driven by the pin through the coupling MIM and its source is held at AC ground by the source MIM, so the
drive shapes the tail current's waveform but not its mean.

## Against a static CML divider

A static CML divide-by-2 (two latches, bench/reference, `make reference`) was sized in this kit to the
same drive (400 mVpp single-ended from 100 ohm), load (30 fF a side), swing (300 mVpp) and band. Its
figure is the least supply power of a 5 uA tail sweep at which it still divides both 3.30 and 3.10 GHz,
which lies up to 0.02 mW above its true threshold. It is a schematic without wire loads, never drawn
(`make reference`, 2026-12-24). This divider's figure is its locked power
at 3.20 GHz on the extracted divider (sign-off run).

| Corner | This divider (mW) | Static CML divider (mW) | Difference (mW) | Ratio |
|---|---|---|---|---|
| tt | 0.844 | 0.259 | 0.585 | 3.3 |
| ss_hot | 0.794 | 0.247 | 0.547 | 3.2 |
| ss_cold | 0.779 | 0.225 | 0.554 | 3.5 |
| ff_cold | 0.904 | 0.269 | 0.635 | 3.4 |

On ten fixed-seed mismatch samples at ss_hot, every sample of the static CML divider divides both
frequencies from a tail of 80 uA, where the ten draw 0.261 to 0.297 mW, and each sample's own least
power lies between 0.240 and 0.275 mW (`make reference`, schematic). On the same ten seeds at ss_hot this
divider locked 3.10, 3.20 and 3.30 GHz on every sample, drawing 0.776 to 0.821 mW with at least 433 mVpp
of swing (Power over mismatch, above). Over mismatch the static divider draws 0.48 to 0.56 mW less, about
a third.

The static CML divider draws less at every corner, by 0.55 to 0.64 mW, a little over three times less. It
does not miss timing when slow and hot at this frequency in this kit either. What this divider offers
instead is a narrow-band divider whose own noise is suppressed by the injection (the estimate above), an
input that needs only 150 mVpp at 3.20 GHz, and power that no longer depends on the drive. The static
divider's figures are from the schematic, so its layout will cost it some margin, but not a factor of
three.

## Layout

The divider is drawn by two Magic scripts from the kit's device generators, with no router. The core
(layout/ilfd_core.tcl, 58.9 um by 234.3 um) holds, from the bottom, the 4 pF source MIM as two by two units
of 22.5 um, the coupling MIM on the left and the ibias MIM (two units) on the right, the gate and cascode
resistors, the two cascodes, the buffer sink, the core sink and reference row, the injection device, the
pair, the fixed MIMs, the seven unit pairs of the bank, the tank resistor on the axis, the branch bias
resistors with the divider beside them, and the bank's inverters. The source node runs down the axis on
metal 4 between the coupling and ibias MIMs to a bridge over the source MIM's top plates. The core sink's
32 fingers of 2.4 um sit in one row, 16 each side of the reference's two, with a dummy at each end, and
the buffer sink's 8 fingers of the same size sit in the row below. The injection device's 16 fingers lie
under the pair, their tail columns on the inner, drain side and joined to the pair's sources by one drop
on the axis. The pair is one row of 16 fingers of 8 um in an ABBA pattern, in which each drain is shared
by two fingers of one device and each source by the two devices, with a dummy at each end. Its tank
columns are contacted at the top of the fingers and its tail columns at the bottom, so that tail and tank
metal never run side by side. The tank nodes run on metal 4 straps through the top plates of the MIM
columns on either side of the axis, and each bank switch sits on the axis between its two units. Guard
rings of substrate taps surround every nfet.

The divider (layout/ilfd.tcl, 58.9 um by 269.5 um) draws the core again and places the buffer above it
on its axis. The buffer's input pair is one diffusion of four 4 um fingers, dummy, tankp input, tankn
input and dummy, with its source shared on the axis, and its two 1.41 um by 19 um loads stand side by side
above it, symmetric about the axis. The tank taps leave the tops of the two straps on metal 4, rise past
the core and turn in to the buffer, one the mirror image of the other. The buffer's sink current comes
from the core's cascode on metal 4 up the core's left side. The code lines and the supply trunks run up to
the divider's top edge.

## What was not run

- The absolute maximum rating was run at ff_cold only, at 3.20 GHz, in steps of 50 mVpp.
- The crossings were run on the extracted divider at five of the seven, for lock and start-up only; the
  half-step windows were not run at any crossing.
- Power over mismatch was run at ss_hot and ff_cold only; the other corners draw less at the nominal die.
- The static CML divider was run on the schematic only, with no layout, wire loads or phase noise.
- The model's parameter files come from one set of block runs a corner at the nominal die; no mismatch
  sample was run for them.
- The square-law figures set beside the class-C ones were not run again on this build; they are the sixth
  build's, as named there.

## Plots

doc/plot_datasheet.py drew the plots below (`make plots`), and each names its run folders in small
print. The f0-against-code plot is from a bank run at every corner (build/bank), the start-up and
locked-output plots from the startup_wave and locked_wave benches at tt (build/waves), and the duty over
mismatch from 30 duty samples at tt (build/duty30, 47.2 to 50.8%), all on the extracted divider (`make
plot-runs`). In the lock-in map the model's curves come from `make map` at every corner's trimmed code, on
the parameter files of model/params (the extracted divider). The transistors' edges at 400 and 150 mVpp
are those of `make risk` above, and at 250 mVpp at tt 3.034 to 3.336 GHz (edges bench, extracted divider,
build/map_edges), where the model gives 3.0422 to 3.3344 GHz. At 150 mVpp the model gives 3.0922 to
3.2969 GHz at tt, 3.1125 to 3.2812 GHz at ss_hot, 3.0859 to 3.3141 GHz at ss_cold and 3.0469 to
3.3281 GHz at ff_cold (`make map`, build/map). doc/sweeps.py drew the three sweep plots above (`make
sweep-plots`).

![Lock-in map at every corner](lock_in_map.png)

![f0 against code at every corner](f0_code.png)

![Start-up at tt](startup.png)

![Locked output and duty over mismatch at tt](locked_duty.png)

![Divider layout](ilfd_layout.png)
