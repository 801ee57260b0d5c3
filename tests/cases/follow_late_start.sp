Known answer: a wave that starts too late to be measured before the phase step fails
* expect drift >= 360
* expect follow <= 0
* The wave follows the injection but starts at 120 ns, so only 48 rising crossings come before the
* step at 150 ns.
.include synthetic_fixture.inc
.include injection_phase.inc
Bwave outp 0 V=(time > 120e-9) ? 0.2*sin(2*3.14159265358979*1.6e9*time+0.7+v(inj_phase)/2) : 0.001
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
