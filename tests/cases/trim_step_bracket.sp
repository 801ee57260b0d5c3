Known answer: the bank step is taken between the two codes that bracket 1.60 GHz
* expect code = 3 within 0%
* expect step = 2.5 within 1%
* Codes 1 to 4 give 1.668, 1.632, 1.592 and 1.548 GHz, so the steps 1-2, 2-3 and 3-4 are 36, 40 and 44 MHz.
.include synthetic_fixture.inc
* The tank runs at 1.70 GHz less 30 MHz a code and 2 MHz a code squared, read from the code pins.
Btank tankp 0 V=0.2*sin(2*3.14159265358979*(1.70e9-30e6*(v(code0)+2*v(code1)+4*v(code2))/1.8-2e6*((v(code0)+2*v(code1)+4*v(code2))/1.8)**2)*time)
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
let step = trim_step_pct
print code step
.endc
.end
