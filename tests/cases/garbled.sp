Known answer: a phase-scrambled output fails
* expect drift >= 10
.include synthetic_fixture.inc
Bwave outp 0 V=0.2*sin(2*3.14159265358979*1.6e9*time+40*sin(2*3.14159265358979*7.3e6*time)+3*sin(2*3.14159265358979*91e6*time))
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
print drift
.endc
.end
