InilockDivider startup bench
.include ilfd_fixture.inc

.control
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 150
let startup_run = 1
let preset_code = -1
.endc

.include ilfd_measure.inc

.control
let t90_ns = startup_t90
print t90_ns
.endc
