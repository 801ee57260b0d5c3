Known answer: no ripple share from a run whose output never crosses
* expect ripple >= 1000
.include synthetic_fixture.inc
Voutp outp 0 0.1
Voutn outn 0 0
Brippa rippa 0 V=0.02*sin(2*3.14159265358979*3.2e9*time)
Brippb rippb 0 V=0.4*sin(2*3.14159265358979*3.2e9*time)

.control
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 300
let startup_run = 0
let preset_code = 3
set ilfd_ripple = ( rippa rippb )
.endc

.include ../../bench/ilfd_measure.inc

.control
let ripple = run_ripple
print ripple
.endc
.end
