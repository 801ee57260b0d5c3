InilockDivider supply step bench
.include ilfd_fixture.inc

.control
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 300
let startup_run = 0
let preset_code = -1
.endc

.include ilfd_measure.inc

.control
* failing sentinels
let base_phase_deg = 1000
let quiet_pp_deg = 1000
let step_peak_deg = 1000
let step_settled_deg = 1000
let droop_pp_deg = 1000
let slips = 1
let step_pin_mvpp = 0

* sum of a vector
define summed(signal) mean(signal) * length(signal)

* supply events
let frequency = 3.2e9
let step_time = 200e-9
let droop_time = 350e-9
let stop = 450e-9
let step_v = 0.02
let droop_v = 0.09
let edge = 1e-9
let droop_width = 10e-9
let v_low = ilfd_vdd
let v_high = ilfd_vdd + step_v
let v_sag = v_high - droop_v
let t1 = step_time
let t2 = step_time + edge
let t3 = droop_time
let t4 = droop_time + edge
let t5 = droop_time + edge + droop_width
let t6 = droop_time + 2 * edge + droop_width

if vecmax(run_drift) lt 10
  * locked at the trimmed code, with the source as the include calibrated it
  let amplitude = source_scale * inj_vpp / 2
  alter @vinj[sin] = [ 0 $&amplitude $&frequency 0 ]
  alter @iphase[sin] = [ 0 0 $&frequency 0 ]
  alter @vseed[pwl] = [ 0 0 1e-11 1e-3 ]
  alter @ibias[pwl] = [ 0 $&ilfd_ibias 1 $&ilfd_ibias ]
  alter @vsup[pwl] = [ 0 $&v_low $&t1 $&v_low $&t2 $&v_high $&t3 $&v_high $&t4 $&v_sag $&t5 $&v_sag $&t6 $&v_high 1 $&v_high ]
  echo supply step: code $&trim_code, +$&step_v V at $&step_time s, -$&droop_v V for $&droop_width s at $&droop_time s
  tran $&tran_step $&stop 0 $&tran_max

  * rising output crossings
  let wave = v(outp) - v(outn)
  let points = length(time)
  let last = points - 1
  let before = points - 2
  let va = wave[0,$&before]
  let vb = wave[1,$&last]
  let ta = time[0,$&before]
  let tb = time[1,$&last]
  let up = (va lt 0) and (vb ge 0)
  let tc = ta + (tb - ta) * va * up / ((va - vb) * up + 1 - up)
  let index = vector(points - 1)
  let count = floor(avg(up) * (index + 1) + 0.5)
  let total = vecmax(count)
  let end_time = time[$&last]
  let t_final = vecmax(tc * up)

  * phase against fin/2, counted from 100 ns
  let start_count = vecmin(count * up * (tc ge 100e-9) + 1e9 * (1 - up * (tc ge 100e-9)))
  let t0 = vecmax(tc * up * (count eq start_count))
  let k = count - start_count
  let used = up * (count ge start_count)
  let phase = 180 * frequency * (tc - t0 - 2 * k / frequency)

  * windows on the crossing times
  let quiet = used * (tc ge step_time - 30e-9) * (tc lt step_time)
  let stepped = used * (tc ge step_time) * (tc lt droop_time)
  let settled = used * (tc ge droop_time - 20e-9) * (tc lt droop_time)
  let drooped = used * (tc ge droop_time)
  let after = used * (tc ge step_time)

  if end_time - t_final le 4 / frequency
    if summed(quiet) ge 20
      let base = summed(phase * quiet) / summed(quiet)
      let move = phase - base
      let base_phase_deg = 180 * frequency * t0 + base
      let base_phase_deg = base_phase_deg - 360 * floor(base_phase_deg / 360)
      let quiet_pp_deg = vecmax(phase * quiet - 1e9 * (1 - quiet)) - vecmin(phase * quiet + 1e9 * (1 - quiet))
      * the largest move after the step, with its sign
      let step_high = vecmax(move * stepped - 1e9 * (1 - stepped))
      let step_low = vecmin(move * stepped + 1e9 * (1 - stepped))
      let step_peak_deg = step_high
      if abs(step_low) gt abs(step_high)
        let step_peak_deg = step_low
      end
      let step_settled_deg = summed(move * settled) / summed(settled)
      let droop_pp_deg = vecmax(phase * drooped - 1e9 * (1 - drooped)) - vecmin(phase * drooped + 1e9 * (1 - drooped))
      let slips = vecmax(abs(move) * after) ge 180
    end
  end

  * pin amplitude before the step
  let ahead = (time ge step_time - 30e-9) * (time lt step_time)
  let step_pin_mvpp = 1000 * spread(v(inj), ahead)
  echo supply step: peak move $&step_peak_deg deg after the step, $&droop_pp_deg deg pp over the droop
end

print base_phase_deg quiet_pp_deg step_peak_deg step_settled_deg droop_pp_deg slips step_pin_mvpp
.endc
