Known answer: the trim keeps the upper of two bracketing codes when it is nearer
* expect code = 4 within 0%
* expect residual = -0.3125 within 1%
* expect settled >= 1
* Codes 3 and 4 give 1.625 and 1.595 GHz, so code 3 is 25 MHz off and code 4 is 5 MHz off.
.include synthetic_fixture.inc
* The tank runs at 1.715 GHz less 30 MHz a code, read from the code pins.
Btank tankp 0 V=0.2*sin(2*3.14159265358979*(1.715e9-30e6*(v(code0)+2*v(code1)+4*v(code2))/1.8)*time)
Bwave outp 0 V=0.2*sin(2*3.14159265358979*1.6e9*time)
Voutn outn 0 0

.control
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 300
let startup_run = 0
let preset_code = -1
.endc

.include ../../bench/ilfd_measure.inc

.control
let code = trim_code
let residual = trim_residual_pct
let settled = trim_was_settled
print code residual settled
.endc
.end
