Known answer: a wave that moves by a quarter input period with the injection fails
* expect drift >= 360
* expect follow = 45 within 2%
* The wave takes a quarter of the phase of the injection at the pin, so it advances by 45 degrees
* when the include advances the injection by half an input period. Its drift alone would pass.
.include synthetic_fixture.inc
.include injection_phase.inc
Bwave outp 0 V=0.2*sin(2*3.14159265358979*1.6e9*time+0.7+v(inj_phase)/4)
Voutn outn 0 0

.control
set ilfd_follow
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 300
let startup_run = 0
let preset_code = 3
.endc

.include ../../bench/ilfd_measure.inc

.control
let drift = run_drift
let follow = run_follow
print drift follow
.endc
.end
