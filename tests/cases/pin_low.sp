Known answer: a pin that sags after calibration fails every figure
* expect drift >= 360
* expect power >= 1000
* expect swing <= 0
* The pin load doubles at 50 ns, after the calibration, so the locked run sees a third of the
* source instead of a half.
.include synthetic_fixture.inc
Bsag inj 0 I=(time > 50e-9) ? v(inj)/100 : 0
Bwave outp 0 V=0.2*sin(2*3.14159265358979*1.6e9*time)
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
let power = run_power
let swing = run_swing
print drift power swing
.endc
.end
