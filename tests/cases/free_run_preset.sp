Known answer: a free-running run measures the preset code alone
* expect code = 5 within 0%
* expect free_f0_ghz = 1.55 within 0.05%
* expect free_settled >= 1
* Code 5 gives 1.550 GHz, and its neighbours 1.580 and 1.520 GHz.
.include synthetic_fixture.inc
* The tank runs at 1.70 GHz less 30 MHz a code, read from the code pins.
Btank tankp 0 V=0.2*sin(2*3.14159265358979*(1.70e9-30e6*(v(code0)+2*v(code1)+4*v(code2))/1.8)*time)
Bwave outp 0 V=0.2*sin(2*3.14159265358979*1.6e9*time)
Voutn outn 0 0

.control
set ilfd_free_run
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 300
let startup_run = 0
let preset_code = 5
.endc

.include ../../bench/ilfd_measure.inc
.end
