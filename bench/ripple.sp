InilockDivider source ripple bench
.include ilfd_fixture.inc

.control
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 300
let startup_run = 0
let preset_code = -1
set ilfd_ripple = ( xdut.xcore.sink xdut.xcore.xinject.gate )
.endc

.include ilfd_measure.inc

.control
let source_ripple_pct = run_ripple
let drift_deg = run_drift
print source_ripple_pct drift_deg
.endc
