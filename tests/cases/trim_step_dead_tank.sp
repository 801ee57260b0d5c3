Known answer: a tank that never oscillates gives the failing bank step
* expect step >= 100
.include synthetic_fixture.inc
* The tank never oscillates.
Btank tankp 0 V=0.001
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
