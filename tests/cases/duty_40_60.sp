Known answer: duty of a 40/60 wave
* expect duty = 40 within 1%
* The wave is high while the sine is above sin(0.1 pi), 40% of each cycle.
.include synthetic_fixture.inc
Bwave outp 0 V=0.2*tanh(50*(sin(2*3.14159265358979*1.6e9*time)-0.309017))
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
let duty = run_duty
print duty
.endc
.end
