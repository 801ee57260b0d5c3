Known answer: a free-running wave at exactly half the injection frequency does not follow, and fails
* expect drift >= 360
* expect follow >= -1
* expect follow <= 1
* The wave ignores the injection, so its drift alone would pass.
.include synthetic_fixture.inc
Bwave outp 0 V=0.2*sin(2*3.14159265358979*1.6e9*time+0.7)
Voutn outn 0 0

.control
set ilfd_follow
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 300
let startup_run = 0
let preset_code = 3
.endc

.include ../../bench/ilfd_measure.inc

.control
let drift = run_drift
let follow = run_follow
print drift follow
.endc
.end
