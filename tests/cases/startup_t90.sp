Known answer: time to 90% of a known envelope
* expect t90 = 33.03 within 2%
* The envelope grows as 1 - exp(-(t - 10 ns) / 10 ns) from the end of the ramp, so it reaches 90%
* at 10 ns + 10 ns * ln(10) = 33.03 ns from the start of the ramp.
.include synthetic_fixture.inc
Btank tankp 0 V=(time > 10e-9) ? 0.2*(1-exp(-(time-10e-9)/10e-9))*sin(2*3.14159265358979*1.6e9*time) : 0
Voutp outp 0 0
Voutn outn 0 0

.control
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 150
let startup_run = 1
let preset_code = 3
.endc

.include ../../bench/ilfd_measure.inc

.control
let t90 = startup_t90
print t90
.endc
.end
