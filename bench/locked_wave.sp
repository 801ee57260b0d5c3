InilockDivider locked output wave for the datasheet's plot
* The duty bench's run (locked at 3.20 GHz, 400 mVpp, after trim), with the locked run's wave
* written to locked.wave in the run's folder; no row reads it.
.include ilfd_fixture.inc

.control
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 300
let startup_run = 0
let preset_code = -1
set ilfd_wave = "locked.wave"
set ilfd_wave_extra = ( i(vsup) )
.endc

.include ilfd_measure.inc

.control
let duty_pct = run_duty
let drift_deg = run_drift
print duty_pct drift_deg
.endc
