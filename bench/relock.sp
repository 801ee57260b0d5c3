InilockDivider relock bench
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
compose gap_freq values 3.1e9 3.3e9
let gap_count = length(gap_freq)
let gap_relock = vector(gap_count) * 0 + 1000
let gap_state = vector(gap_count) * 0 + 1000
let gap_quiet = vector(gap_count) * 0 + 1000
let gap_pin = vector(gap_count) * 0
let gap_wander = vector(gap_count) * 0

* gap timing
let gap_start = 150e-9
let gap_end = 180e-9
let stop = 330e-9
let final_window = 30e-9
let samples_per_period = 32

* sum of a vector
define summed(signal) mean(signal) * length(signal)

let run = 0
let source_scale = 1
let pin_reruns = 0
let calibrated = 0
while run lt gap_count
  let frequency = vecmax(gap_freq * (vector(gap_count) eq run))

  * The fixture's SIN cannot stop, so Vinj becomes a PWL of the same sine, zero inside the gap.
  * Its samples fall on exact fractions of the input period, and the calibration sees the same PWL.
  let amplitude = source_scale * inj_vpp / 2
  if calibrated eq 0
    let amplitude = inj_vpp / 2
  end
  let step = 1 / (samples_per_period * frequency)
  let sample_count = floor(stop / step) + 2
  let index = vector(2 * sample_count)
  let sample = floor(index / 2)
  let odd = index - 2 * sample
  let moment = sample * step
  let live = (moment le gap_start) + (moment ge gap_end)
  let level = amplitude * sin(2 * pi * frequency * moment) * live
  let wave_pwl = moment * (1 - odd) + level * odd
  alter @vinj[pwl] = wave_pwl
  alter @iphase[sin] = [ 0 0 $&frequency 0 ]
  alter @vsup[pwl] = [ 0 $&ilfd_vdd 1 $&ilfd_vdd ]
  alter @ibias[pwl] = [ 0 $&ilfd_ibias 1 $&ilfd_ibias ]

  * first pass: pin amplitude per volt of source, on a tank already swinging
  if calibrated eq 0
    alter @vseed[pwl] = [ 0 0 1e-11 $&trim_kick 3.2e-10 $&trim_kick 3.3e-10 1e-3 ]
    tran $&tran_step 12n 0 $&tran_max
    let late = time ge 8e-9
    let pin_pp = spread(v(inj), late)
    set relock_pin = "$&pin_pp"
    setplot const
    destroy all
    let source_scale = 1.003 * inj_vpp / $relock_pin
    let calibrated = 1
    continue
  end

  * locked run with the gap
  alter @vseed[pwl] = [ 0 0 1e-11 1e-3 ]
  echo relock: $&frequency Hz, injection off from $&gap_start s to $&gap_end s
  tran $&tran_step $&stop 0 $&tran_max

  * rising output crossings, with their phase against fin/2, unwrapped by counting cycles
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
  let crossing = vector(points - 1)
  let count = floor(avg(up) * (crossing + 1) + 0.5)
  let phase = 180 * frequency * (tc - 2 * count / frequency)
  let end_time = time[$&last]
  let t_final = vecmax(tc * up)

  let relock = 1000
  let state = 1000
  let wander = 0
  let quiet_pp = 1000
  let ahead = up * (tc ge gap_start - final_window) * (tc lt gap_start)
  let tail = up * (tc ge end_time - final_window)
  let after = up * (tc ge gap_end)
  if end_time - t_final le 4 / frequency
    if summed(ahead) ge 20
      * phase before the gap and at the end
      let phase_ahead = summed(phase * ahead) / summed(ahead)
      let quiet_pp = vecmax(phase * ahead - 1e9 * (1 - ahead)) - vecmin(phase * ahead + 1e9 * (1 - ahead))
      let phase_final = summed(phase * tail) / summed(tail)
      let tail_pp = vecmax(phase * tail - 1e9 * (1 - tail)) - vecmin(phase * tail + 1e9 * (1 - tail))

      * how far the output ran off during the gap
      let t_back = vecmin(tc * after + 1 * (1 - after))
      let wander = vecmax(phase * after * (tc eq t_back) - 1e9 * (1 - after * (tc eq t_back))) - phase_ahead

      * relocked once the phase stays within 10 degrees of its final value
      let off = after * (abs(phase - phase_final) ge 10)
      let last_off = vecmax(tc * off)
      let relock = 0
      if last_off gt 0
        let relock = 1e9 * (last_off - gap_end)
      end

      * lock state against the one before the gap, -90 to 270 degrees
      let state = phase_final - phase_ahead
      let state = state - 360 * floor((state + 90) / 360)
      echo relock: spread $&quiet_pp deg before the gap and $&tail_pp deg at the end, moved $&wander deg in the gap, relocked after $&relock ns
      if tail_pp ge 1
        echo relock failed: the phase had not settled by the end of the run
        let relock = 1000
        let state = 1000
      end
      if quiet_pp ge 10
        echo relock failed: the output was not locked before the gap
        let relock = 1000
        let state = 1000
      end
    end
  end

  * pin amplitude before the gap
  let pin_window = (time ge gap_start - final_window) * (time lt gap_start)
  let pin = 1000 * spread(v(inj), pin_window)
  let pin_ratio = pin / (1000 * inj_vpp)
  echo relock: pin $&pin mVpp, state $&state deg
  set relock_value = "$&relock"
  set relock_state = "$&state"
  set relock_quiet = "$&quiet_pp"
  set relock_wander = "$&wander"
  set relock_pin = "$&pin"
  set relock_ratio = "$&pin_ratio"
  setplot const
  destroy all

  * rescale a pin outside 1.000 to 1.010 by its own ratio and rerun, at most twice
  let pin_ok = ($relock_ratio ge 1) and ($relock_ratio le 1.01)
  if pin_ok eq 0
    if pin_reruns lt 2
      if $relock_ratio gt 0
        echo rerun: the pin is $relock_ratio of the stated amplitude
        let source_scale = source_scale * 1.003 / $relock_ratio
        let pin_reruns = pin_reruns + 1
        continue
      end
    end
    echo relock failed: the pin is still outside 1.000 to 1.010 of the stated amplitude
    set relock_value = "1000"
    set relock_state = "1000"
  end
  let pick = vector(gap_count) eq run
  let gap_relock = gap_relock * (1 - pick) + $relock_value * pick
  let gap_state = gap_state * (1 - pick) + $relock_state * pick
  let gap_quiet = gap_quiet * (1 - pick) + $relock_quiet * pick
  let gap_wander = gap_wander * (1 - pick) + $relock_wander * pick
  let gap_pin = gap_pin * (1 - pick) + $relock_pin * pick
  let pin_reruns = 0
  let calibrated = 0
  let run = run + 1
end

let relock_3g10_ns = gap_relock[0]
let relock_3g30_ns = gap_relock[1]
let state_3g10_deg = gap_state[0]
let state_3g30_deg = gap_state[1]
let quiet_3g10_deg = gap_quiet[0]
let quiet_3g30_deg = gap_quiet[1]
let wander_3g10_deg = gap_wander[0]
let wander_3g30_deg = gap_wander[1]
let pin_3g10_mvpp = gap_pin[0]
let pin_3g30_mvpp = gap_pin[1]
print relock_3g10_ns relock_3g30_ns state_3g10_deg state_3g30_deg
print wander_3g10_deg wander_3g30_deg quiet_3g10_deg quiet_3g30_deg pin_3g10_mvpp pin_3g30_mvpp
.endc
