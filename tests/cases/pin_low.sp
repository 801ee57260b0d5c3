Known answer: a pin held 5% low after calibration fails every figure after two reruns
* expect drift >= 360
* expect power >= 1000
* expect swing <= 0
* expect reruns = 2 within 0%
* From 50 ns on, after the calibration, a 1 ohm clamp holds the pin within 190 mV of ground, so no
* rescale of the source brings it back to 400 mVpp.
.include synthetic_fixture.inc
Bclamp inj 0 I=(time > 50e-9) ? max(v(inj)-0.19, 0)+min(v(inj)+0.19, 0) : 0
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
let reruns = run_reruns
print drift power swing reruns
.endc
.end
