InilockDivider start-up wave for the datasheet's plot
* The start-up bench's run (supply and reference ramp, 1 mV seed, no injection), with its wave
* written to startup.wave in the run's folder; no row reads it.
.include ilfd_fixture.inc

.control
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 150
let startup_run = 1
let preset_code = -1
set ilfd_wave = "startup.wave"
set ilfd_wave_extra = ( i(vsup) )
.endc

.include ilfd_measure.inc

.control
let t90_ns = startup_t90
print t90_ns
.endc
