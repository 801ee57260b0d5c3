CML divider reference bench
* signoff sim supplies the corner and the cml_divider cell, as listed in bench/reference/reference.toml.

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

* tail current of one latch at each setting, in A
set reference_tails = ( 40u 45u 50u 55u 60u 65u 70u 75u 80u 85u 90u 95u 100u )
let settle = 100e-9
let least_power = 1000
let least_tail = 0

save v(outp) v(outn) v(clkp) i(vsup)

foreach tail $reference_tails
  alterparam tail_current = $tail
  reset
  let setting_power = 0
  let setting_swing = 10000
  let setting_drift = 0
  let setting_pass = 1

  * A setting that fails at 3.30 GHz is not run at 3.10 GHz, to save a transient.
  foreach frequency 3.3e9 3.1e9
    if setting_pass eq 1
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
      echo reference: tail $&tail_ua uA at $&frequency_ghz GHz power $&power mW swing $&swing mVpp drift $&drift deg pin $&pin mVpp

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
  end

  * one record a setting, in this order
  let tail_ua = $tail * 1e6
  echo tail_ua = $&tail_ua
  echo power_mw = $&setting_power
  echo swing_mvpp = $&setting_swing
  echo drift_deg = $&setting_drift
  echo divides = $&setting_pass
  if setting_pass eq 1
    if setting_power lt least_power
      let least_power = setting_power
      let least_tail = tail_ua
    end
  end
end

if least_power lt 1000
  echo least_tail_ua = $&least_tail
  echo least_power_mw = $&least_power
else
  echo reference: no tail setting divides both frequencies
end
.endc

.end
