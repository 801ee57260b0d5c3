Known answer: a flat output fails
* expect drift >= 360
* expect swing <= 0
.include synthetic_fixture.inc
Bwave outp 0 V=0.001
Voutn outn 0 0

.control
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 300
let startup_run = 0
let preset_code = 3
.endc

.include ../../bench/ilfd_measure.inc

.control
let drift = run_drift
let swing = run_swing
let duty = run_duty
print drift swing duty
.endc
.end
