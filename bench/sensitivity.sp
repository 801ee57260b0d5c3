InilockDivider sensitivity bench
.include ilfd_fixture.inc

.control
compose inj_freq values 3.2e9
let inj_vpp = 0.15
let run_ns = 300
let startup_run = 0
let preset_code = -1
.endc

.include ilfd_measure.inc

.control
let drift_deg = run_drift
let swing_mvpp = run_swing
let pin_mvpp = run_pin
let pin_reruns = run_reruns
print drift_deg swing_mvpp pin_mvpp pin_reruns
.endc
