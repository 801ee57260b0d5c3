* ILFD locked-run measurements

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

  * 2f0 ripple of one node as a share of another's, over the drift window
  let ripple = 1000
  if $?ilfd_ripple
    if measured eq 1
      let segment = (tb gt t0) and (tb le t100)
      let omega = 2 * pi * frequency
      let ripple_a = v($ilfd_ripple[1])
      let ripple_b = v($ilfd_ripple[2])
      let ca = ripple_a[0,$&before] * cos(omega * ta) + ripple_a[1,$&last] * cos(omega * tb)
      let sa = ripple_a[0,$&before] * sin(omega * ta) + ripple_a[1,$&last] * sin(omega * tb)
      let cb = ripple_b[0,$&before] * cos(omega * ta) + ripple_b[1,$&last] * cos(omega * tb)
      let sb = ripple_b[0,$&before] * sin(omega * ta) + ripple_b[1,$&last] * sin(omega * tb)
      let weight = (tb - ta) * segment
      let amplitude_a = sqrt(mean(ca * weight) ^ 2 + mean(sa * weight) ^ 2)
      let amplitude_b = sqrt(mean(cb * weight) ^ 2 + mean(sb * weight) ^ 2)
      if amplitude_b gt 0
        let ripple = 100 * amplitude_a / amplitude_b
      end
    end
    echo ripple: $ilfd_ripple[1] at the injection frequency is $&ripple % of $ilfd_ripple[2]
  end

  * device voltages of this run
  if $?ilfd_stress
.include ilfd_stress.inc
  end
  set ilfd_rerun = "$&rerun"
  set ilfd_pin_ratio = "$&pin_ratio"
  set ilfd_follow_deg = "$&follow"
  set ilfd_drift = "$&drift"
  set ilfd_swing = "$&swing"
  set ilfd_duty = "$&duty"
  set ilfd_power = "$&power"
  set ilfd_pin = "$&pin"
  set ilfd_ripple_pct = "$&ripple"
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
  let run_ripple = run_ripple * (1 - pick) + $ilfd_ripple_pct * pick
  if $?ilfd_stress
    * keep the worst of the runs
    compose stress_found_gd values $ilfd_stress_gd
    compose stress_found_gs values $ilfd_stress_gs
    compose stress_found_ds values $ilfd_stress_ds
    let stress_first = stress_runs eq 0
    let stress_gd = stress_first * stress_found_gd + (1 - stress_first) * (stress_gd * (stress_gd ge stress_found_gd) + stress_found_gd * (stress_gd lt stress_found_gd))
    let stress_gs = stress_first * stress_found_gs + (1 - stress_first) * (stress_gs * (stress_gs ge stress_found_gs) + stress_found_gs * (stress_gs lt stress_found_gs))
    let stress_ds = stress_first * stress_found_ds + (1 - stress_first) * (stress_ds * (stress_ds ge stress_found_ds) + stress_found_ds * (stress_ds lt stress_found_ds))
    let stress_runs = stress_runs + 1
  end
  let pin_reruns = 0
  let run = run + 1
  let stage = 2
  if run ge run_count
    let stage = 5
  end
