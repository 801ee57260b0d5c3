InilockDivider phase noise estimate
.include ilfd_fixture.inc

* test current into tankp and out of tankn, open in every transient
Itank tankn tankp DC 0 AC 1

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
let free_1mhz_dbc = 0
let free_10mhz_dbc = 0
let added_1mhz_dbc = 0
let added_10mhz_dbc = 0
let tank_noise_pa = 0
let tank_c_ff = 0
let tank_q = 0
let tank_rp_ohm = 0
let tank_res_ghz = 0
let noise_factor = 0
let poly_share_pct = 0
let coil_share_pct = 0

* Output-referred half-range of the lock window at tt and 400 mVpp. The extracted edges of make risk,
* 3.036 to 3.358 GHz, give 80.5 MHz, and the narrower 80 MHz is used so that the suppression is not overstated.
let lock_half_range = 80e6
let f0 = trim_f0_ghz * 1e9
let amplitude = trim_amplitude_mv / 1000

* quiet bias at the trimmed code, no injection
alter @vinj[sin] = [ 0 0 3.2e9 0 ]
alter @iphase[sin] = [ 0 0 3.2e9 0 ]
alter @vseed[pwl] = [ 0 0 1 0 ]
alter @vsup[pwl] = [ 0 $&ilfd_vdd 1 $&ilfd_vdd ]
alter @ibias[pwl] = [ 0 $&ilfd_ibias 1 $&ilfd_ibias ]

* The include's save list would leave .noise with nothing to save, so it is cleared first.
* KLU breaks .noise, so the default solver is named.
delete all
option sparse
op
setplot const
let pair_gm = @m.xdut.xcore.xpair.xmp.msky130_fd_pr__nfet_01v8[gm]
let kelvin_temp = @r.xcoil.rp[temp] + 273.15

* noise current across the tank, referred to the test source
* ngspice has no periodic noise analysis, so this is a linear estimate at the balanced DC point. The
* tail's noise is common mode there and never reaches the tank, and no flicker noise is upconverted,
* while the pair's noise is taken at full gm, not averaged over its switching.
noise v(tankp,tankn) itank lin 101 1e9 2e9 1
setplot noise1
let f = frequency
let density = inoise_spectrum
let slot = floor((f0 - f[0]) / (f[1] - f[0]))
let share = (f0 - f[$&slot]) / (f[1] - f[0])
let next = slot + 1
let in2 = (1 - share) * density[$&slot]^2 + share * density[$&next]^2
let near = slot + floor(share + 0.5)

* poly resistor noise at the tank, as a share of the total
let poly = onoise_r.xdut.xcore.xbank.xra0.rbody^2 + onoise_r.xdut.xcore.xbank.xra0.rhead^2
let poly = poly + onoise_r.xdut.xcore.xbank.xra1.rbody^2 + onoise_r.xdut.xcore.xbank.xra1.rhead^2
let poly = poly + onoise_r.xdut.xcore.xbank.xra2.rbody^2 + onoise_r.xdut.xcore.xbank.xra2.rhead^2
let poly = poly + onoise_r.xdut.xcore.xbank.xrb0.rbody^2 + onoise_r.xdut.xcore.xbank.xrb0.rhead^2
let poly = poly + onoise_r.xdut.xcore.xbank.xrb1.rbody^2 + onoise_r.xdut.xcore.xbank.xrb1.rhead^2
let poly = poly + onoise_r.xdut.xcore.xbank.xrb2.rbody^2 + onoise_r.xdut.xcore.xbank.xrb2.rhead^2
let poly = poly + onoise_r.xdut.xcore.xbias.xrc.rbody^2 + onoise_r.xdut.xcore.xbias.xrc.rhead^2
let poly = poly + onoise_r.xdut.xcore.xinject.xrg.rbody^2 + onoise_r.xdut.xcore.xinject.xrg.rhead^2
let poly = poly + onoise_r.xdut.xbuffer.xrp.rbody^2 + onoise_r.xdut.xbuffer.xrp.rhead^2
let poly = poly + onoise_r.xdut.xbuffer.xrn.rbody^2 + onoise_r.xdut.xbuffer.xrn.rhead^2
let poly_share = 100 * poly[$&near] / onoise_spectrum[$&near]^2
let coil = onoise_r.xcoil.rp^2 + onoise_r.xcoil.rn^2
let coil_share = 100 * coil[$&near] / onoise_spectrum[$&near]^2
echo noise: $&in2 A^2/Hz across the tank at $&f0 Hz, poly resistors $&poly_share % of it
set noise_in2 = "$&in2"
set noise_poly = "$&poly_share"
set noise_coil = "$&coil_share"

* tank admittance through the same test source
set tank_found = 0
ac lin 401 1.2e9 2.0e9
let y = 1 / (v(tankp) - v(tankn))
let g = real(y)
let b = imag(y)
let f = real(frequency)
let points = length(f)
let last = points - 1
let before = points - 2
let ba = b[0,$&before]
let bb = b[1,$&last]
let ga = g[0,$&before]
let gb = g[1,$&last]
let fa = f[0,$&before]
let fb = f[1,$&last]
let rising = (ba lt 0) and (bb ge 0)
let found = vecmax(rising)
if found gt 0
  * first rising zero of the susceptance
  let index = vector(points - 1)
  let at = vecmin(index * rising + points * (1 - rising))
  let frac = -ba[$&at] / (bb[$&at] - ba[$&at])
  let res = fa[$&at] + frac * (fb[$&at] - fa[$&at])
  let cap = (bb[$&at] - ba[$&at]) / (2 * 2 * pi * (fb[$&at] - fa[$&at]))
  * The pair's -gm/2 is taken out again so that its own output conductance stays in the load.
  let loss = ga[$&at] + frac * (gb[$&at] - ga[$&at]) + pair_gm / 2
  set tank_found = 1
  set tank_cap = "$&cap"
  set tank_res = "$&res"
  set tank_loss = "$&loss"
end
setplot const

* Leeson's free-running phase noise, from the tank noise and the measured tank
* L(df) = 10 log10( i_n^2 Rp^2 / A^2 * (f0 / (2 Q df))^2 ), with Rp = Q / (2 pi f0 C), which is
* 10 log10( i_n^2 / (A (4 pi C df))^2 ): i_n^2 the one-sided noise current density across the tank,
* A the free-running peak differential tank amplitude, C the differential tank capacitance.
* Half the noise power at f0 + df is phase modulation, which gives the unit ratio against A^2/2.
if $tank_found eq 1
  if trim_was_settled eq 1
    if $noise_poly gt 0
      let tank_noise_pa = 1e12 * sqrt($noise_in2)
      let tank_c_ff = 1e15 * $tank_cap
      let tank_res_ghz = $tank_res / 1e9
      let tank_q = 2 * pi * f0 * $tank_cap / $tank_loss
      let tank_rp_ohm = 1 / $tank_loss
      let noise_factor = $noise_in2 * tank_rp_ohm / (4 * boltz * kelvin_temp)
      let poly_share_pct = $noise_poly
      let coil_share_pct = $noise_coil
      let free_1mhz_dbc = 10 * log10($noise_in2 / (amplitude * 4 * pi * $tank_cap * 1e6)^2)
      let free_10mhz_dbc = 10 * log10($noise_in2 / (amplitude * 4 * pi * $tank_cap * 1e7)^2)

      * locked: the divider's own noise falls as (df / lock_half_range)^2 inside the window
      let added_1mhz_dbc = free_1mhz_dbc + 20 * log10(1e6 / lock_half_range)
      let added_10mhz_dbc = free_10mhz_dbc + 20 * log10(1e7 / lock_half_range)
    else
      echo noise failed: the poly resistors make no noise at the tank
    end
  end
end

print tank_noise_pa tank_c_ff tank_res_ghz tank_q tank_rp_ohm noise_factor coil_share_pct poly_share_pct
print free_1mhz_dbc free_10mhz_dbc added_1mhz_dbc added_10mhz_dbc
.endc
