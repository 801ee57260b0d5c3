InilockDivider bank table
.include ilfd_fixture.inc

.control
set ilfd_sweep
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 300
let startup_run = 0
let preset_code = -1
.endc

.include ilfd_measure.inc
