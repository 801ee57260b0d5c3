Known answer: the trim keeps code 7 when every code runs fast
* expect code = 7 within 0%
* expect residual = 4.375 within 1%
* Even code 7 gives 1.670 GHz, above 1.60 GHz.
.include synthetic_fixture.inc
* The tank runs at 1.88 GHz less 30 MHz a code, read from the code pins.
Btank tankp 0 V=0.2*sin(2*3.14159265358979*(1.88e9-30e6*(v(code0)+2*v(code1)+4*v(code2))/1.8)*time)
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
