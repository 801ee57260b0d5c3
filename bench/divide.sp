InilockDivider divide bench
.include ilfd_fixture.inc

.control
* step the injection at mid-run and require the output to follow
set ilfd_follow
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 300
let startup_run = 0
let preset_code = -1
.endc

.include ilfd_measure.inc

.control
let drift_deg = run_drift
let swing_mvpp = run_swing
let power_mw = run_power
let pin_mvpp = run_pin
let pin_reruns = run_reruns
let follow_deg = run_follow
print drift_deg follow_deg swing_mvpp power_mw pin_mvpp pin_reruns
.endc
