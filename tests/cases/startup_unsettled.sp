Known answer: a tank still growing at the end of the run fails
* expect t90 >= 1000
* The envelope doubles every 20 ns, so the last two 10 ns windows differ by far more than 5%.
.include synthetic_fixture.inc
Btank tankp 0 V=0.001*exp(time/28.85e-9)*sin(2*3.14159265358979*1.6e9*time)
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
