InilockDivider duty bench
.include ilfd_fixture.inc

.control
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 300
let startup_run = 0
let preset_code = -1
.endc

.include ilfd_measure.inc

.control
let duty_pct = run_duty
let drift_deg = run_drift
let pin_mvpp = run_pin
let pin_reruns = run_reruns
print duty_pct drift_deg pin_mvpp pin_reruns
.endc
