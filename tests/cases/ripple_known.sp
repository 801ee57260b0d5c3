Known answer: the 2f0 ripple of one node against another
* expect ripple = 5 within 1%
* The first node carries 20 mV at the injection frequency on a DC level, with 100 mV at half of it and
* 50 mV at three halves of it, which the measure must reject; the second carries 400 mV.
.include synthetic_fixture.inc
Bwave outp 0 V=0.2*sin(2*3.14159265358979*1.6e9*time+0.7)
Voutn outn 0 0
Brippa rippa 0 V=0.5+0.02*sin(2*3.14159265358979*3.2e9*time+0.3)+0.1*sin(2*3.14159265358979*1.6e9*time)+0.05*sin(2*3.14159265358979*4.8e9*time)
Brippb rippb 0 V=0.4*cos(2*3.14159265358979*3.2e9*time)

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
