Known answer: an output that stops at 250 ns fails
* expect drift >= 360
* expect swing <= 0
.include synthetic_fixture.inc
Bwave outp 0 V=(time < 250e-9) ? 0.2*sin(2*3.14159265358979*1.6e9*time) : 0.05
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
print drift swing
.endc
.end
