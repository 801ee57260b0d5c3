CML divider reference bench
* The corner header (kit section, .temp, .param vdd and the corner's name) is written by
* make reference into the run folder, which is the working directory of each run.
.include corner.inc
.include cml_divider.sp

.param tail_current=60u
.csparam bench_vdd={vdd}

* supply and the bias reference, which is counted in the supply power
Vsup vdd 0 {vdd}
Iref vdd iref {tail_current / 8}

* One clock pin is driven single-ended through 100 ohm, and the other is returned to ground through
* its own 100 ohm. Both are DC-blocked inside, so both gates sit at the same bias.
Vclk clk_drive 0 SIN(0 0.2 3.3e9 0)
Rclk clk_drive clkp 100
Rclkb clkn 0 100

Xdut clkp clkn outp outn iref vdd 0 cml_divider tail_current={tail_current}

* the next stage's input
Cloadp outp 0 30f
Cloadn outn 0 30f

* The balanced operating point leaves both latches metastable, so a 1 ns pulse of 10 uA
* into one output starts the loop.
Iseed outp 0 PWL(0 0 0.1n 10u 1n 10u 1.1n 0)

.control
set num_threads=1
set noaskquit

* tail current of one latch at each step, in A
if $?reference_tails
else
  set reference_tails = ( 30u 35u 40u 45u 50u 55u 60u 65u 70u 75u 80u 85u )
end
let settle = 100e-9
let least_power = 1000

save v(outp) v(outn) v(clkp) i(vsup)

foreach tail $reference_tails
  alterparam tail_current = $tail
  reset
  let setting_power = 0
  let setting_swing = 10000
  let setting_drift = 0
  let setting_pass = 1

  foreach frequency 3.3e9 3.1e9
    alter @vclk[sin] = [ 0 0.2 $frequency 0 ]
    let period = 2 / $frequency
    let stop = settle + 102 * period
    tran 2p $&stop

    * rising crossings of the differential output after the settling time
    let wave = v(outp) - v(outn)
    let points = length(time)
    let last = points - 1
    let before = points - 2
    let va = wave[0,$&before]
    let vb = wave[1,$&last]
    let ta = time[0,$&before]
    let tb = time[1,$&last]
    let up = (va lt 0) and (vb ge 0) and (tb gt settle)
    let tc = ta + (tb - ta) * va * up / ((va - vb) * up + 1 - up)
    let index = vector(points - 1)
    let count = floor(avg(up) * (index + 1) + 0.5)
    let total = vecmax(count)

    * swing, pin amplitude and supply power over the last 100 output periods
    let inside = tb ge stop - 100 * period
    let swing = 1000 * (vecmax(vb * inside - 10 * (1 - inside)) - vecmin(vb * inside + 10 * (1 - inside)))
    let clock = v(clkp)
    let clock_b = clock[1,$&last]
    let pin = 1000 * (vecmax(clock_b * inside - 10 * (1 - inside)) - vecmin(clock_b * inside + 10 * (1 - inside)))
    let supply = i(vsup)
    let supply_a = supply[0,$&before]
    let supply_b = supply[1,$&last]
    let charge = mean((supply_a + supply_b) / 2 * (tb - ta) * inside) * length(inside)
    let power = -1000 * bench_vdd * charge / (100 * period)

    * phase of the last 101 rising crossings against fin/2, failing unless they were all found
    let drift = 360
    if total ge 101
      let t0 = vecmax(tc * up * (count eq total - 100))
      let t100 = vecmax(tc * up * (count eq total))
      * An output that stops before the end of the run fails, whatever it did earlier.
      if stop - t100 le 2 * period
        let window = up * (count ge total - 100)
        let cycle = count - (total - 100)
        let phase = 360 * (tc - t0 - cycle * period) / period
        let drift = vecmax(phase * window - 1e9 * (1 - window)) - vecmin(phase * window + 1e9 * (1 - window))
      end
    end

    let tail_ua = $tail * 1e6
    let frequency_ghz = $frequency / 1e9
    echo $reference_corner tail_ua $&tail_ua f_ghz $&frequency_ghz power_mw $&power swing_mvpp $&swing drift_deg $&drift pin_mvpp $&pin

    * Only the constants plot outlives destroy, so the worst case is kept there.
    set run_power = "$&power"
    set run_swing = "$&swing"
    set run_drift = "$&drift"
    setplot const
    destroy all
    let setting_power = setting_power * (setting_power ge $run_power) + $run_power * (setting_power lt $run_power)
    let setting_swing = setting_swing * (setting_swing le $run_swing) + $run_swing * (setting_swing gt $run_swing)
    let setting_drift = setting_drift * (setting_drift ge $run_drift) + $run_drift * (setting_drift lt $run_drift)
    let setting_pass = setting_pass * ($run_drift lt 10) * ($run_swing ge 300)
  end

  let tail_ua = $tail * 1e6
  set verdict = no
  if setting_pass eq 1
    set verdict = yes
    let least_power = least_power * (least_power le setting_power) + setting_power * (least_power gt setting_power)
  end
  echo $reference_corner tail_ua $&tail_ua power_mw $&setting_power swing_mvpp $&setting_swing drift_deg $&setting_drift divides $verdict
end

if least_power lt 1000
  echo $reference_corner least_power_mw $&least_power
else
  echo $reference_corner least_power_mw none
end
.endc

.end
