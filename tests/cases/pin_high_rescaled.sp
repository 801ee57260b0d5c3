Known answer: a pin 1.5% high in the first locked run is rescaled once and passes
* expect drift <= 0.01
* expect power = 1.836 within 1%
* expect pin = 401.2 within 0.1%
* expect reruns = 1 within 0%
* A 4.2 kohm load on the pin during the calibration is gone from 50 ns on, so the first locked run
* reads 1.015 of 400 mVpp. The rerun aims 0.3% high, at 401.2 mVpp.
.include synthetic_fixture.inc
Bload inj 0 I=(time < 50e-9) ? v(inj)/4200 : 0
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
let pin = run_pin
let reruns = run_reruns
print drift power pin reruns
.endc
.end
