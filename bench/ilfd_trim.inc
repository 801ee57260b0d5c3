* ILFD trim step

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
