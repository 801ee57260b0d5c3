Known answer: a pin 0.5% low in the first locked run is rescaled once and passes
* expect drift <= 0.01
* expect swing = 400 within 1%
* expect pin = 401.2 within 0.1%
* expect reruns = 1 within 0%
* From 50 ns on, after the calibration, 6.2 kohm more on the pin lowers it by 0.8%, so the first
* locked run reads 0.995 of 400 mVpp. The rerun aims 0.3% high, at 401.2 mVpp.
.include synthetic_fixture.inc
Bsag inj 0 I=(time > 50e-9) ? v(inj)/6200 : 0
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
let swing = run_swing
let pin = run_pin
let reruns = run_reruns
print drift swing pin reruns
.endc
.end
