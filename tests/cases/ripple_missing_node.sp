Known answer: a ripple node that the netlist lacks stops the run
* expect failure
.include synthetic_fixture.inc
Bwave outp 0 V=0.2*sin(2*3.14159265358979*1.6e9*time+0.7)
Voutn outn 0 0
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
