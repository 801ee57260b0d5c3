Known answer: a trim that stops at code 7 takes the step to code 6
* expect code = 7 within 0%
* expect step = 2.0625 within 1%
* Codes 5, 6 and 7 give 1.775, 1.744 and 1.711 GHz, every code above 1.60 GHz.
.include synthetic_fixture.inc
* The tank runs at 1.90 GHz less 20 MHz a code and 1 MHz a code squared, read from the code pins.
Btank tankp 0 V=0.2*sin(2*3.14159265358979*(1.90e9-20e6*(v(code0)+2*v(code1)+4*v(code2))/1.8-1e6*((v(code0)+2*v(code1)+4*v(code2))/1.8)**2)*time)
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
