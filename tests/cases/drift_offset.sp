Known answer: drift of a set frequency offset
* expect drift = 18.009 within 1%
* expect pin_ratio = 1.0 within 1%
* expect power = 1.836 within 1%
* An output 500 ppm slow drifts 100 * 360 * (1 / (1 - 5e-4) - 1) = 18.009 degrees in 100 cycles.
.include synthetic_fixture.inc
Bwave outp 0 V=0.2*sin(2*3.14159265358979*1.6e9*(1-5e-4)*time)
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
let pin_ratio = run_pin / 400
let power = run_power
print drift pin_ratio power
.endc
.end
