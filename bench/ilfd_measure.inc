* ILFD trim and measurements

.csparam ilfd_vdd={vdd}
.csparam ilfd_ibias={ibias_source}

.control
* failing sentinels, replaced only by a complete measurement
let run_count = length(inj_freq)
let run_drift = vector(run_count) * 0 + 360
let run_swing = vector(run_count) * 0
let run_duty = vector(run_count) * 0
let run_power = vector(run_count) * 0 + 1000
let run_pin = vector(run_count) * 0
let run_reruns = vector(run_count) * 0
let run_follow = vector(run_count) * 0
let startup_t90 = 1000

* trim search state
let trim_target = 1.6e9
let trim_low = -1
let trim_high = 8
let trim_freq = vector(8) * 0
let trim_amplitude = vector(8) * 0
let trim_settled = vector(8) * 0
let trim_tries = 0
let trim_ns = 40
let trim_kick = 0.25
let code = preset_code
let run = 0
let stage = 2
if startup_run eq 1
  let stage = 4
end
if preset_code lt 0
  let stage = 1
  let code = 3
end
if $?ilfd_sweep
  * visit every code in turn, for the bank's table
  let stage = 1
  let code = 0
end
if $?ilfd_free_run
  * one kicked free-running run at the preset code
  let stage = 1
end
let source_scale = 1
let pin_reruns = 0

save v(tankp) v(tankn) v(outp) v(outn) v(inj) i(vsup)

* peak-to-peak of a wave inside a 0/1 window
define spread(signal, mask) vecmax(signal * mask - 10 * (1 - mask)) - vecmin(signal * mask + 10 * (1 - mask))

* stage 1 trim step, 2 injection calibration, 3 locked run, 4 start-up run, 5 done
while stage lt 5
  * set the code pins
  let level0 = ilfd_vdd * (code - 2 * floor(code / 2))
  let level1 = ilfd_vdd * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = ilfd_vdd * floor(code / 4)
  alter @vcode0[pwl] = [ 0 $&level0 1 $&level0 ]
  alter @vcode1[pwl] = [ 0 $&level1 1 $&level1 ]
  alter @vcode2[pwl] = [ 0 $&level2 1 $&level2 ]

  * set the stimulus of this stage
  let frequency = 3.2e9
  let amplitude = 0
  let stop_ns = run_ns
  if stage le 3
    let frequency = vecmax(inj_freq * (vector(run_count) eq run))
    let amplitude = source_scale * inj_vpp / 2
  end
  alter @vsup[pwl] = [ 0 $&ilfd_vdd 1 $&ilfd_vdd ]
  alter @ibias[pwl] = [ 0 $&ilfd_ibias 1 $&ilfd_ibias ]
  alter @vseed[pwl] = [ 0 0 1e-11 1e-3 ]
  if stage eq 1
    * A kick of half a free-running period starts the tank near its final amplitude.
    let amplitude = 0
    let stop_ns = trim_ns * (1 + trim_tries)
    alter @vseed[pwl] = [ 0 0 1e-11 $&trim_kick 3.2e-10 $&trim_kick 3.3e-10 1e-3 ]
  end
  if stage eq 2
    * A short run with the tank already swinging gives the first guess of the scale.
    let amplitude = inj_vpp / 2
    let stop_ns = 12
    alter @vseed[pwl] = [ 0 0 1e-11 $&trim_kick 3.2e-10 $&trim_kick 3.3e-10 1e-3 ]
  end
  if stage eq 4
    * Supply and reference ramp together, and the seed steps once they are up.
    alter @vsup[pwl] = [ 0 0 1e-8 $&ilfd_vdd 1 $&ilfd_vdd ]
    alter @ibias[pwl] = [ 0 0 1e-8 $&ilfd_ibias 1 $&ilfd_ibias ]
    alter @vseed[pwl] = [ 0 0 1e-8 0 1.001e-8 1e-3 ]
    alter @vcode0[pwl] = [ 0 0 1e-8 $&level0 1 $&level0 ]
    alter @vcode1[pwl] = [ 0 0 1e-8 $&level1 1 $&level1 ]
    alter @vcode2[pwl] = [ 0 0 1e-8 $&level2 1 $&level2 ]
  end
  alter @vinj[sin] = [ 0 $&amplitude $&frequency 0 ]

  * phase step of the injection, off unless the deck asks for it
  let step_amplitude = 0
  let step_time = 0
  if stage eq 3
    if $?ilfd_follow
      * Twice the inverted sine from a whole input period on, as its current behind Rinj, advances the
      * injection by half a period.
      let step_amplitude = -2 * amplitude / @rinj[resistance]
      let step_time = floor(stop_ns * 1e-9 * frequency / 2 + 0.5) / frequency
    end
  end
  alter @iphase[sin] = [ 0 $&step_amplitude $&frequency $&step_time ]
  let stop = stop_ns * 1e-9
  if stage eq 4
    * Power-up starts every node and inductor current at zero, so no operating point is solved.
    tran 2p $&stop uic
  else
    tran 2p $&stop
  end

  * rising crossings of the tank or of the output
  let wave = v(outp) - v(outn)
  if stage eq 1
    let wave = v(tankp) - v(tankn)
  end
  if stage eq 4
    let wave = v(tankp) - v(tankn)
  end
  let points = length(time)
  let last = points - 1
  let before = points - 2
  let va = wave[0,$&before]
  let vb = wave[1,$&last]
  let ta = time[0,$&before]
  let tb = time[1,$&last]
  let up = (va lt 0) and (vb ge 0)
  let down = (va ge 0) and (vb lt 0)
  let edge = up + down
  let tc = ta + (tb - ta) * va * edge / ((va - vb) * edge + 1 - edge)
  let index = vector(points - 1)
  let count = floor(avg(up) * (index + 1) + 0.5)
  let total = vecmax(count)
  let end_time = time[$&last]

  * trim: frequency over the last 20 cycles, once the amplitude has settled
  if stage eq 1
    let found = 0
    let settled = 0
    let width = 0
    if total ge 25
      let first = up * (count eq total - 20)
      let second = up * (count eq total - 19)
      let penult = up * (count eq total - 1)
      let final = up * (count eq total)
      let t0 = vecmax(tc * first)
      let t1 = vecmax(tc * second)
      let t19 = vecmax(tc * penult)
      let t20 = vecmax(tc * final)
      let found = 20 / (t20 - t0)
      let early = (time ge t0) and (time le t1)
      let late = (time ge t19) and (time le t20)
      let early_pp = spread(wave, early)
      let late_pp = spread(wave, late)
      let width = late_pp / 2
      if abs(early_pp / late_pp - 1) le 0.05
        let settled = 1
      end
    end
    echo trim step: code $&code f0 $&found Hz amplitude $&width V settled $&settled after $&stop_ns ns
    set ilfd_found = "$&found"
    set ilfd_width = "$&width"
    set ilfd_settled = "$&settled"
    setplot const
    destroy all
    * Rerun an unsettled code twice as long, at most twice.
    if $ilfd_settled eq 0
      if trim_tries lt 2
        let trim_tries = trim_tries + 1
        continue
      end
    end
    let trim_tries = 0
    let pick = vector(8) eq code
    let trim_freq = trim_freq * (1 - pick) + $ilfd_found * pick
    let trim_amplitude = trim_amplitude * (1 - pick) + $ilfd_width * pick
    let trim_settled = trim_settled * (1 - pick) + $ilfd_settled * pick
    if $ilfd_found ge trim_target
      let trim_low = code
    else
      let trim_high = code
    end
    if $?ilfd_free_run
      let free_f0_ghz = $ilfd_found / 1e9
      let free_amplitude_mv = 1000 * $ilfd_width
      let free_settled = $ilfd_settled
      print code free_f0_ghz free_amplitude_mv free_settled
      let stage = 5
      continue
    end
    if $?ilfd_sweep
      let bank_f0_ghz = $ilfd_found / 1e9
      let bank_amplitude_mv = 1000 * $ilfd_width
      print code bank_f0_ghz bank_amplitude_mv
      let code = code + 1
      if code ge 8
        let stage = 5
      end
      continue
    end
    let code = floor((trim_low + trim_high) / 2)
    if trim_high - trim_low le 1
      * keep the nearer of the two bracketing codes
      let code = trim_low
      if trim_low lt 0
        let code = trim_high
      end
      if trim_high le 7
        if trim_low ge 0
          let above = vecmax(trim_freq * (vector(8) eq trim_low))
          let below = vecmax(trim_freq * (vector(8) eq trim_high))
          if abs(below - trim_target) lt abs(above - trim_target)
            let code = trim_high
          end
        end
      end
      let pick = vector(8) eq code
      let trim_code = code
      let trim_f0_ghz = vecmax(trim_freq * pick) / 1e9
      let trim_residual_pct = 100 * (vecmax(trim_freq * pick) / trim_target - 1)
      let trim_amplitude_mv = 1000 * vecmax(trim_amplitude * pick)
      let trim_was_settled = vecmax(trim_settled * pick)
      print trim_code trim_f0_ghz trim_residual_pct trim_amplitude_mv trim_was_settled

      * bank step at the trimmed code, as a share of 1.60 GHz
      * The step is taken between the bracketing codes, or to the inner neighbour at code 0 or 7,
      * which the search has always measured on its way there.
      let step_low = trim_low
      let step_high = trim_high
      if trim_low lt 0
        let step_low = 0
        let step_high = 1
      end
      if trim_high gt 7
        let step_low = 6
        let step_high = 7
      end
      let step_above = vecmax(trim_freq * (vector(8) eq step_low))
      let step_below = vecmax(trim_freq * (vector(8) eq step_high))
      * A dead code, or a bank whose f0 does not fall, keeps the failing step of 100%.
      let trim_step_pct = 100
      if step_below gt 0
        if step_above gt step_below
          let trim_step_pct = 100 * (step_above - step_below) / trim_target
        end
      end
      print trim_step_pct
      let stage = 2
      if startup_run eq 1
        let stage = 4
      end
    end
    continue
  end

  * injection calibration: pin amplitude per volt of source
  if stage eq 2
    let late = time ge (end_time - 4e-9)
    let pin_pp = spread(v(inj), late)
    set ilfd_scale = "$&pin_pp"
    setplot const
    destroy all
    * Aim 0.3% high so that the pin never sees less than the stated amplitude.
    let source_scale = 1.003 * inj_vpp / $ilfd_scale
    let stage = 3
    continue
  end

  * start-up: time to 90% of the final tank amplitude
  if stage eq 4
    let t90 = 1000
    let tail = time ge (end_time - 10e-9)
    let prior = (time ge (end_time - 20e-9)) and (time lt (end_time - 10e-9))
    let final_pp = spread(wave, tail)
    let prior_pp = spread(wave, prior)
    if final_pp gt 0.05
      if abs(prior_pp / final_pp - 1) le 0.05
        let reached = abs(wave) ge (0.45 * final_pp)
        let t90 = 1e9 * vecmin(time * reached + 1 * (1 - reached))
      end
    end
    echo start-up: final amplitude $&final_pp Vpp, previous 10 ns $&prior_pp Vpp
    set ilfd_t90 = "$&t90"
    setplot const
    destroy all
    let startup_t90 = $ilfd_t90
    let stage = 5
    continue
  end

  * locked run: drift over the last 101 rising crossings, then swing, duty, power and pin amplitude
  let drift = 360
  let swing = 0
  let duty = 0
  let follow = 0
  let measured = 0
  let half_period = 1 / frequency
  if total ge 101
    let first = up * (count eq total - 100)
    let final = up * (count eq total)
    let t0 = vecmax(tc * first)
    let t100 = vecmax(tc * final)
    * A wave that stops before the end of the run is dead, whatever it did earlier.
    if end_time - t100 le 4 * half_period
      let window = up * (count ge total - 100)
      let k = count - (total - 100)
      let phase = 180 * frequency * (tc - t0 - 2 * k * half_period)
      let drift = vecmax(phase * window - 1e9 * (1 - window)) - vecmin(phase * window + 1e9 * (1 - window))
      let inside = (time ge t0) and (time le t100)
      let swing = 1000 * spread(wave, inside)
      let segment = (tb gt t0) and (tb le t100)
      let high = (va ge 0) * (vb ge 0) * (tb - ta) + up * (tb - tc) + down * (tc - ta)
      let duty = 100 * mean(high * segment) * length(high) / (t100 - t0)
      let measured = 1
    end
  end

  * follow: move of the output between 101 crossings before the step and the last 101
  if $?ilfd_follow
    if measured eq 1
      let ahead = up * (tc lt step_time)
      let total_ahead = vecmax(count * ahead)
      if total_ahead ge 101
        let s0 = vecmax(tc * up * (count eq total_ahead - 100))
        let window_ahead = up * (count ge total_ahead - 100) * (count le total_ahead)
        let k_ahead = count - (total_ahead - 100)
        let phase_ahead = 180 * frequency * (tc - s0 - 2 * k_ahead * half_period)
        let mean_ahead = mean(phase_ahead * window_ahead) / mean(window_ahead)
        let mean_after = mean(phase * window) / mean(window)
        let move = 180 * frequency * (s0 - t0) + mean_ahead - mean_after
        * Reduce to -45 to 135 degrees, so that a move of 0 or 90 never lands on the wrap.
        let follow = move + 45 - 180 * floor((move + 45) / 180) - 45
      end
    end
    echo follow: the output moved $&follow deg when the injection advanced by half an input period
    * The window means lie half the run apart (240 output cycles in 300 ns), so a free-running tank
    * that passes the drift moves at most 24 degrees between them.
    if abs(follow - 90) gt 10
      echo drift failed: the output did not move by 90 +- 10 degrees with the injection
      let drift = 360
    end
  end
  let settle = ta ge (end_time - 100e-9)
  let supply = i(vsup)
  let drawn = -(supply[0,$&before] + supply[1,$&last]) / 2
  let power = 1000 * ilfd_vdd * mean(drawn * (tb - ta) * settle) * length(settle) / 100e-9
  let late = time ge (end_time - 100e-9)
  let pin = 1000 * spread(v(inj), late)
  let pin_ratio = pin / (1000 * inj_vpp)
  let pin_ok = (pin_ratio ge 1) and (pin_ratio le 1.01)
  echo run at $&frequency Hz: drift $&drift deg swing $&swing mVpp duty $&duty % power $&power mW pin $&pin mVpp reruns $&pin_reruns

  * rescale a pin outside 1.000 to 1.010 by its own ratio and rerun, at most twice
  let rerun = 0
  if pin_ok eq 0
    if pin_reruns lt 2
      if pin_ratio gt 0
        let rerun = 1
        echo rerun: the pin is $&pin_ratio of the stated amplitude and the source is rescaled by that ratio
      end
    end
    if rerun eq 0
      echo every figure failed: the pin is still outside 1.000 to 1.010 of the stated amplitude
      let drift = 360
      let swing = 0
      let duty = 0
      let power = 1000
    end
  end
  set ilfd_rerun = "$&rerun"
  set ilfd_pin_ratio = "$&pin_ratio"
  set ilfd_follow_deg = "$&follow"
  set ilfd_drift = "$&drift"
  set ilfd_swing = "$&swing"
  set ilfd_duty = "$&duty"
  set ilfd_power = "$&power"
  set ilfd_pin = "$&pin"
  setplot const
  destroy all
  if $ilfd_rerun eq 1
    * Aim 0.3% high again, now from the locked state.
    let source_scale = source_scale * 1.003 / $ilfd_pin_ratio
    let pin_reruns = pin_reruns + 1
    continue
  end
  let pick = vector(run_count) eq run
  let run_drift = run_drift * (1 - pick) + $ilfd_drift * pick
  let run_swing = run_swing * (1 - pick) + $ilfd_swing * pick
  let run_duty = run_duty * (1 - pick) + $ilfd_duty * pick
  let run_power = run_power * (1 - pick) + $ilfd_power * pick
  let run_pin = run_pin * (1 - pick) + $ilfd_pin * pick
  let run_reruns = run_reruns * (1 - pick) + pin_reruns * pick
  let run_follow = run_follow * (1 - pick) + $ilfd_follow_deg * pick
  let pin_reruns = 0
  let run = run + 1
  let stage = 2
  if run ge run_count
    let stage = 5
  end
end

* the smallest swing over the locked runs
let swing_least = vecmin(run_swing)
.endc
