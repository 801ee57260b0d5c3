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
let run_ripple = vector(run_count) * 0 + 1000
let startup_t90 = 1000
if $?ilfd_stress
  let stress_gd = vector($#ilfd_stress_groups) * 0 + 1000
  let stress_gs = vector($#ilfd_stress_groups) * 0 + 1000
  let stress_ds = vector($#ilfd_stress_groups) * 0 + 1000
  let stress_runs = 0
end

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
if $?ilfd_ibias_scale
  * reference scaled for the model's free-running runs at a chosen tail current
  let ilfd_ibias = ilfd_ibias * $ilfd_ibias_scale
end
let source_scale = 1
let pin_reruns = 0

* transient step
* Give the largest step, because ngspice otherwise caps every step at TSTEP. The trapezoidal rule runs
* the tank slow by about (2 pi f0 h)^2 / 12, and the step sets that, not the error control. On the
* extracted core at tt the trimmed f0 read 1.59947, 1.59912, 1.59812 and 1.59409 GHz at 2, 5, 10 and
* 20 ps, so 10 ps would move the lock edges 2.7 MHz at the input, beyond their 2 MHz resolution. At 5 ps
* the lock bench ran 2.6 times as fast as at 2 ps, with every drift below 0.01 deg, the least swing 0.7%
* and the power 0.4% lower, t90 within 0.01 ns, and the edges at 3.062 and 3.328 GHz against 3.0625 and
* 3.3281 GHz.
let tran_step = 5e-12
let tran_max = 5e-12

save v(tankp) v(tankn) v(outp) v(outn) v(inj) i(vsup)
if $?ilfd_wave
  save $ilfd_wave_extra
end
if $?ilfd_ripple
  save v($ilfd_ripple[1]) v($ilfd_ripple[2])
end
if $?ilfd_stress
  * the drain, gate and source nets of every listed device
  let word = 1
  while word le $#ilfd_stress_devices
    * words 3 to 5 of each device are its nets
    let place = word - 5 * floor((word - 1) / 5)
    if place ge 3
      set stress_net = $ilfd_stress_devices[$&word]
      strcmp grounded "$stress_net" "0"
      if $grounded ne 0
        save v($stress_net)
      end
    end
    let word = word + 1
  end
end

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
    tran $&tran_step $&stop 0 $&tran_max uic
  else
    tran $&tran_step $&stop 0 $&tran_max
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

  * write the locked, start-up or free-running wave for the model's parameters and the datasheet's plots
  if $?ilfd_wave
    let keep = 0
    if stage eq 3
      let keep = 1
    end
    if stage eq 4
      let keep = 1
    end
    if $?ilfd_free_run
      let keep = 1
    end
    if keep eq 1
      set wr_singlescale
      set wr_vecnames
      wrdata $ilfd_wave v(tankp) v(tankn) v(outp) v(outn) v(inj) $ilfd_wave_extra
    end
  end

.include ilfd_trim.inc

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

.include ilfd_locked.inc
end

* the smallest swing over the locked runs
let swing_least = vecmin(run_swing)
.endc
