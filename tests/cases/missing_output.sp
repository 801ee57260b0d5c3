Known answer: a deck with no output node cannot measure
* expect failure
.include synthetic_fixture.inc
Voutn outn 0 0

.control
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 300
let startup_run = 0
let preset_code = 3
.endc

.include ../../bench/ilfd_measure.inc

.control
let drift = run_drift
print drift
.endc
.end
