Design review
=============

The plan, InilockDivider architecture, was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan by hand and reported only the faults that they could show.
A second reading of the plan and the specification added cases R2-1 to R2-3, and a review of the
first build, with runs on copies of it, added RV1 to RV5, a review of the drawn core added RV6 to
RV11, a review of the drawn divider added RV12 to RV15, a review of the sixth build added RV16 to RV19,
and a review of the class-C tail plan added CR1 to CR5. The table keeps each fault, its severity,
the fix carried into the design, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 1 mV DC imbalance is solved into the operating point, so a balanced tank with only
       common-mode tail drive starts from solver residue, and the trim window sees no wave or a
       growing one.
     - serious
     - The seed is a 1 mV step just after t = 0, and at the end of the supply ramp in the
       start-up run. Each trim step kicks the tank near its final amplitude and checks that the
       amplitude has settled within 5% before it takes the frequency.
     - known-answer deck ``seeded_start`` (seeded tank starts, unseeded one stays still), a
       listed miss on the second and third builds, whose bank held an off branch at vdd and left
       the operating point unbalanced by 0.2 nV, and again on the fourth, whose unseeded tank
       grows to 2.78 mVpp from a symmetric netlist; every trim step prints its settled amplitude;
       row ``startup`` at every corner
   * - DR2
     - A failed ngspice measure keeps its old value, and a run that never crosses voids the
       bench, so a dead circuit or the planted pair fault cannot fail a row.
     - serious
     - Crossings are found by vector arithmetic with no ``meas``. Every figure starts at a
       failing sentinel (drift 360 degrees, swing 0, duty 0, t90 1000 ns). No bench lists
       ``may_fail``.
     - known-answer decks ``flat``, ``truncated``, ``garbled``, ``missing_output``,
       ``startup_dead``, ``startup_unsettled`` and ``trim_dead_tank``; the planted fault
       ``pair_self_coupled`` fails ``divide_typical``
   * - DR3
     - A 20 kohm gate resistor into 0.56 pF gives an 11 to 15 ns gate time constant, and
       start-up misses its budget.
     - serious
     - A 5 kohm res_high_po gate resistor and a decoupled vtail. The design also returns the
       vtail capacitor to vdd, because charging it from the 20 uA reference alone took over
       100 ns (see the design notes).
     - row ``startup`` at every corner
   * - DR4
     - At a fixed tail current the modulation depth falls with mobility, so the lock range at
       ss_hot is short, while a depth set at ss_hot overshoots power at ff_cold.
     - serious
     - The tail is set by its depth at the slow corner, with current moved from the buffer and
       bias into the tail. Power is held per corner.
     - rows ``lock_3g10``, ``lock_3g30`` and ``power_corners``; transistor lock edges at
       every corner with ``make risk``, recorded in the design notes
   * - DR5
     - The MIM's cap corners move an LSB unit by about 16%, so the step and the residual grow
       at cap high and the upper lock edge at ss_hot misses 3.30 GHz.
     - serious
     - A 9.5% lock-range budget at every corner, and a bank whose nearest code is 1 to 6 at
       every corner. Every trim prints its code and residual. The second build replaced this
       bank (case RV1).
     - rows ``lock_3g10`` and ``lock_3g30``; trim code and residual per corner in the design
       notes; known-answer decks ``trim_nearer_lower``, ``trim_nearer_upper`` and
       ``trim_top_code``
   * - DR6
     - Adler's small-injection form with a passive Q and the trim's f0 misses the transistor
       edges by 16 to 52 MHz.
     - serious
     - The model integrates the strong-injection form, with f0 at the mean locked tail
       current, Q with the pair's loading and K from the tail's 2f0 current. Edges are
       bisected to 2 MHz.
     - rows ``model_edge_low`` and ``model_edge_high`` on the extracted core at tt. The third
       attempt takes the centre and K from the lock window of forced-tank runs of the core,
       because f0 at the mean locked current sat 38 MHz high on the schematic (first attempt) and
       the pair's steering read at its sources left the extracted window 35 MHz narrow (second
       attempt; design notes, Model parameters from block runs)
   * - DR7
     - Eight 60 ns trim runs per trim and a serial edge bisection make CI too long.
     - moderate
     - A binary trim of about four 40 ns runs, and the two edges bisected in two parallel
       processes with ``minutes`` set.
     - CI wall time and run times in the README; ``tests/check_edges.py`` checks the
       bisection against stand-in lock windows
   * - DR8
     - The last 100 rising crossings span 99 output cycles, one short of the row.
     - moderate
     - The drift uses the last 101 crossings.
     - known-answer deck ``drift_offset``
   * - DR9
     - A source whose open-circuit amplitude is the stated one gives the pin 97.6 to 99.5% of
       it.
     - moderate
     - A calibration run scales the source so that the pin sees 100.3% of the stated
       amplitude. A locked run whose pin amplitude is low, or more than 1% high, fails its
       drift. Case RV3 moved the scale into the locked run.
     - every run prints ``pin``; known-answer deck ``drift_offset`` holds the pin within 1%
       through a 2:1 divider, and ``pin_low`` fails every figure of a run whose pin sags
   * - DR10
     - A gm margin of 2 at ss_hot needs a 200 um pair whose capacitance breaks the device
       share and doubles the source-node loss.
     - moderate
     - A margin of 1.5 at ss_hot with an 85 um pair. The second build cut it to 64 um in 16
       fingers (case RV2), with a gm of 2.17 mS a device at ss_hot (``make operating``).
     - row ``startup`` at ss_hot
   * - R2-1
     - A lock row can pass on a lucky trim residual while a die with slightly different MIM
       capacitance, falling between two codes, loses lock at a band edge. Nothing gates the
       lock-range budget after extraction.
     - serious
     - Measure the lock edges of the extracted core at every corner and require them to clear
       3.10 and 3.30 GHz by half a bank step after correcting for that corner's residual.
     - the shifted windows and clearances of ``make risk`` and the between-code dies of
       ``make between``, on the schematic and on the extracted core, recorded in the design
       notes; no row gates it
   * - R2-2
     - With the phase taken against half the injection phase, the injected term of a
       divide-by-2 sits at twice that phase, so a model that uses sin(theta) slews by half a
       period when the injection is advanced by one input cycle.
     - serious
     - The model uses K sin(2 theta) / (1 + K cos(2 theta)), and compares the change of locked
       phase between two interior frequencies with the transistors'.
     - ``model_phase_err_deg`` and the two phase changes, printed by the edges bench, gated by no
       row
   * - R2-3
     - An injection ratio taken at one amplitude and scaled in proportion misses the
       square-law tail, so the lock-in map and the unlock flag are wrong at 150 mVpp.
     - moderate
     - Extract K and f0 at several amplitudes from 150 to 400 mVpp and interpolate them in the
       model, and check one lock edge at 150 mVpp against the transistors.
     - ``model_low_150_err_mhz`` printed by the edges bench, gated by no row; the lock-in map of
       the datasheet, with the transistors' edges at 150, 250 and 400 mVpp
   * - RV1
     - At ss_hot the first bank stepped 2.9 to 3.0%, so a die whose MIM falls between two codes
       could be left 1.45% off 1.60 GHz, while the 8.35% window tolerated only -1.08 to +1.02%.
       With the fixed MIM 2.2% below its cap-high value 3.10 GHz did not lock, and with 2.8% less
       3.30 GHz did not.
     - serious
     - The bank's span was sized to the spread of f0 between ss_hot and ff_cold, with 47 fF
       units, so that the step at the trimmed code is at most 2.2% at every corner. ss_hot trims
       to code 0 and ff_cold to code 7.
     - ``make bank`` and the shifted windows of ``make risk`` at every corner, and ``make
       between`` with the fixed MIM scaled to plus and minus half the local step, all recorded
       in the design notes
   * - RV2
     - The wire loads were guesses. With 45 fF on the common-source node and 30 fF on each tank
       node the ss_hot window fell from 8.35% to 7.91%.
     - serious
     - The pair was cut to 64 um, which held the common-source node at 0.15 pF with a 20 fF
       wire estimate. The wire loads were replaced by floorplan estimates, and then by the
       extracted core, whose common-source node is 0.23 pF.
     - ``make risk`` before and after extraction; every lock row on the extracted core
   * - RV3
     - The injection source was calibrated with the tank kicked but not locked, so a locked run
       at ss_hot and 150 mVpp read 149.80 mVpp at the pin and failed.
     - serious
     - The scale is taken from the locked run. A run whose pin lies outside 1.000 to 1.010 of
       the stated amplitude is rescaled by the measured ratio and rerun, at most twice.
     - known-answer decks ``pin_low_rescaled`` and ``pin_high_rescaled`` (a pin 0.5% low or
       1.5% high is rescaled and passes) and ``pin_low`` (a pin held 5% low fails after two
       reruns); ``tests/check_edges.py`` reruns such a run in the edges bench; 150 mVpp edges
       re-measured by ``make risk``
   * - RV4
     - A tank trimmed within 0.028% of 1.60 GHz drifts less than 10 degrees over 100 output
       cycles with no injection, so divide_typical could pass with the injection path open.
     - moderate
     - The divide bench advances the injection by half an input period and requires the output
       to move by 90 +- 10 degrees, modulo 180.
     - row ``divide_typical``; known-answer decks ``follow_free_running`` (fails),
       ``follow_half_period`` (passes), ``follow_quarter_period`` and ``follow_late_start``
       (fail)
   * - RV5
     - The vtail MIM returns to vdd, so a supply step or droop moves the locked phase, and a
       divide-by-2 relocks in either of two states 180 degrees apart.
     - moderate
     - None needed for a row.
     - to be given in the datasheet, with the run that made each figure
   * - RV6
     - The layout cost the window a fifth of its width: 10.40% at tt and 9.13% at ss_hot on the
       schematic, 8.30% and 6.93% extracted. The common-source node was 227 fF extracted against
       133 fF of devices, and at ss_hot only dies whose residual lay between -0.47% and +0.21%
       kept the band.
     - serious
     - The pair was redrawn in 8 um fingers with its dummies off the node and its tank and tail
       columns contacted at opposite ends, which brought the node to 162 fF extracted (three
       layouts were tried, none reached 0.15 pF). The tank resistor of RV8 wins back the rest of
       the window.
     - ``make nodes``; ``make risk`` and ``make between`` on the extracted core at every corner;
       the node's open item in ``signoff/pending``
   * - RV7
     - The square-law tail rectifies the injection, so the locked tail draws about twice its
       free-running current and the power follows the drive (0.98 mW at ss_hot and 1.41 mW at
       ff_cold, extracted).
     - serious
     - None taken. Three class-C tails (the injection device on a DC sink from the mirror, its
       source held by a 1.8 pF MIM) were tried on the schematic with the tank resistor. The one at
       0.72 mW lost 3.10 GHz at ff_cold and the half-step margin above 3.30 GHz at ss_hot, and the
       smaller and the larger one lost 3.10 GHz at ff_cold too, so each buys the power stretch at
       the cost of a locked row.
     - rows ``power`` and ``power_corners``; the attempts in the design notes; the stretch row
       ``power_stretch`` open with its best figure
   * - RV8
     - The loaded Q near 10 held the window to 1/Q, while a resistor across the tank widened it
       at unchanged power at the cost of start-up and amplitude.
     - serious
     - A 10 kohm res_high_po across the tank, sized at ss_hot with res high against 75 ns of
       start-up extracted. The datasheet states its cost in amplitude and in the free-running
       phase noise estimate.
     - rows ``startup`` and ``core_startup`` at every corner; ``make risk``; the noise bench
   * - RV9
     - The bank's off switches were overstressed: an off branch sat at vdd and swung with the
       tank to 2.18 V at tt with its switch gate at 0 V, past the 1.95 V to which the kit states
       its 1.8 V nfet model valid.
     - serious
     - The branches are biased from a res_high_po divider: an off branch at mid, about half the
       supply, and an on branch at low, about 0.35 V, because at 0 V the tank's 2f0 common-mode
       ripple took the on switches and the inverters past 1.95 V instead.
     - the stress bench's rows (``stress_pair`` to ``stress_other``) at every corner on the
       extracted core; ``make crossings`` at seven crossings, one of them at 1.89 V with a bit
       off; known-answer cases of the stress measurement
   * - RV10
     - CI took 70 minutes. Every transient was capped at 2 ps steps, and the edges bisection
       walked eight serial steps a side.
     - moderate
     - Every transient takes a 5 ps step with the largest step given, chosen from a recorded
       comparison at 2, 5, 10 and 20 ps (in the measurement include). The edges bench tests three
       points a step. The planted faults keep their rows, because lock_150mv does not catch the
       small coupling MIM.
     - CI wall time and each bench's time in the README
   * - RV11
     - Held-out checks that passed: 600 ns runs of the extracted core at tt lock at 3.0625 and
       3.3281 GHz and not at 3.0610 GHz, and at ss_hot 150 mVpp locks 3.15 GHz and not
       3.25 GHz.
     - minor
     - None needed.
     - rows ``model_edge_low``, ``model_edge_high`` and ``lock_range``; ``make risk``
   * - RV12
     - The drawn divider had no configuration of kind analog, so CI ran signoff's DRC and LVS on
       it through a second configuration with ``--only drc,lvs`` and read their lines with grep.
     - serious
     - signoff/ilfd_drawn.toml includes the locked signoff/ilfd_drawn.limits.toml and lists the
       divider with its layout, its schematic files and its LEF abstract (written by the layout
       script), the bench drawn_startup and the buffer-load fault with fails = "lvs". The second
       configuration and its CI step are gone; CI runs ``signoff run`` whole on every
       configuration in signoff/ and reads only its verdict line.
     - ``signoff run signoff/ilfd_drawn.toml`` in CI: DRC, LVS, extraction, LEF, the row
       ``startup`` at every corner and the fault
   * - RV13
     - ff_cold's power kept 5% of margin: the nominal die drew 1.424 mW against 1.5 mW, one of
       ten mismatch samples 1.511 mW, and a bias reference 20% high 1.575 mW.
     - serious
     - The buffer's sink falls from 0.10 to 0.08 mA with loads 1.25 times longer, so its I R and
       output common mode hold; the nominal die at ff_cold draws 1.387 mW. Two attempts that cut
       the tail's current were not kept, because they cost the window (design notes, Sixth build:
       power at ff_cold). The datasheet gives power and least swing against the bias reference
       and power against the injection amplitude at every corner.
     - the project's row ``power_mismatch_ff_cold`` on ten samples at ff_cold, open on the sixth
       build (sample 1 drew 1.504 mW after three attempts) and met by the class-C tail of RV16;
       ``make sweeps``
   * - RV14
     - Nothing bounded the drive: at ff_cold the bank's switches and the tail neared 1.95 V at
       800 mVpp.
     - moderate
     - The stress bench takes its amplitude from a parameter, and ``make rating`` runs it at ff_cold
       from 400 to 1200 mVpp. Every device stays within 1.95 V up to 900 mVpp, the datasheet's
       absolute maximum rating; at 950 mVpp the tail reaches 1.976 V.
     - ``make rating``; the stress rows at 400 mVpp at every corner
   * - RV15
     - Checks that the review ran on the extracted divider and that passed: a 1 us supply ramp, injection from
       power-up, 600 ns runs at the ss_hot edges, the reference 20% low at ss_hot, the swing at
       150 mVpp, and a die trimmed at one temperature run at another.
     - minor
     - None needed.
     - the rows ``lock_3g10``, ``lock_3g30``, ``lock_150mv`` and ``startup``; ``make sweeps`` for
       the bias reference
   * - RV16
     - Power over mismatch was a small mirror multiplied by the rectifying tail: ten samples at
       ff_cold drew 1.212 to 1.504 mW, sigma 0.097 mW, a 13% sigma in the bias that the tail saw.
     - serious
     - A class-C tail, whose mean current is the sink's whatever the drive, and a mirror of 2.4 um
       fingers at L 0.75 whose sink current has a sigma of 2.1% over 30 samples at ff_cold
       (``make mirror``, schematic). The datasheet gives the power's sigma.
     - the project's row ``power_mismatch_ff_cold``, now held to 1.0 mW on ten samples;
       ``make mirror``
   * - RV17
     - The class-C tail was dropped for losing 3.10 GHz at ff_cold on schematic copies, which lack
       about 4% of the drawn tank capacitance and trim ff_cold 4% high.
     - serious
     - The class-C tail is judged on the drawn divider only. Schematic copies with wire loads
       estimated from ``make nodes`` served for sizing, and no bank end or window was decided on
       them (design notes, Seventh build).
     - row ``lock_3g10`` at ff_cold; ``make risk`` and ``make between`` on the drawn divider
   * - RV18
     - A class-C copy at 0.59 mW missed the swing (226 mVpp at ss_hot) and the start-up (128 ns
       at ss_hot), and its window sat below the band's centre at ss_hot.
     - serious
     - A buffer of 4 um by 0.26 um inputs and 4.9 kohm loads, which passes 0.83 of the tank at
       1.6 GHz at 0.08 mA (schematic, free-running at tt) with 7.4 fF a side; a MIM from ibias to
       vdd that lifts the injection gate with the supply ramp; the window's low centre measured on
       the drawn divider and met by a 2.5 kohm tank resistor rather than by power.
     - rows ``swing`` and ``startup`` at every corner; ``make sweeps`` at 16 uA; ``make risk``
   * - RV19
     - The datasheet's supply-step, relock and noise figures were the 0.10 mA buffer's.
     - minor
     - ``make datasheet-runs`` ran again on this build, and every datasheet figure names its run.
     - the datasheet's Behaviour outside the rows
   * - CR1
     - The class-C window was budgeted from schematic trials, while extraction costs about 1.5
       points of window; at 0.71 mW a drawn class-C tail would miss the half-step clearance at
       ss_hot.
     - serious
     - A first drawn cut measured the loss against its schematic copy with estimated wire loads (0.5
       points at tt and 0.56 at ss_hot), and the kept design against its plain schematic (2.0 and
       1.8 points); the power was set by the drawn windows: the least sink of the sizes tried that
       clears half a step at every corner and 10% at tt, 0.844 mW at tt.
     - ``make risk`` and ``make between`` on the drawn divider; row ``lock_range``; the power rows
   * - CR2
     - A class-C tail moves f0 at a given code, which can leave a bank end off centre.
     - moderate
     - The fixed MIM went from 10.16 to 10.13 um on the drawn class-C divider, which leaves ss_hot's
       code 0 at +0.10% and ff_cold's code 7 at -0.07%.
     - ``make bank``; the trim's residual printed by every bench
   * - CR3
     - A sink at ratio 10 draws about a fifth less than the square-law tail did at the same ratio,
       because its drain sits near 0.2 V, and a 1.8 pF source MIM is not small against 1/gm of
       the injection device.
     - moderate
     - The sink is 16 times the reference at the same length and finger width, its drain near the
       reference's at 0.19 to 0.23 V. The source MIM is 4 pF, sized by the ripple bench.
     - the project's row ``source_ripple`` (at most 5% at ff_cold); the power rows
   * - CR4
     - A mirror of 4% sigma at the old length puts about 1.45 pF on vtail and slows start-up, and
       longer fingers lift the ibias pin.
     - moderate
     - The mirror's gates are 0.75 um long, its sigma 2.1%, and the ibias MIM lifts the bias with
       the ramp, so the vtail MIM went; the ibias pin reads 1.10 V at ss_cold with 24 uA.
     - row ``startup`` at every corner; ``make operating``; ``make mirror``
   * - CR5
     - With the bias reference 20% low the class-C core runs at 80% of its current, which on a
       trial copy started in 128 ns at ss_hot and swung 226 mVpp.
     - moderate
     - Start-up and swing are budgeted at 16 uA too, at tt and ss_hot, and the datasheet's bias
       sweep gains the start-up.
     - ``make sweeps`` (lock and start-up at 16, 20 and 24 uA, every corner)
