InilockDivider lock bench
.include ilfd_fixture.inc

.control
compose inj_freq values 3.1e9 3.2e9 3.3e9
let inj_vpp = 0.4
let run_ns = 300
let startup_run = 0
let preset_code = -1
.endc

.include ilfd_measure.inc

.control
let drift_3g10_deg = run_drift[0]
let drift_3g20_deg = run_drift[1]
let drift_3g30_deg = run_drift[2]
let swing_mvpp = swing_least
let power_mw = run_power[1]
let pin_3g10_mvpp = run_pin[0]
let pin_3g20_mvpp = run_pin[1]
let pin_3g30_mvpp = run_pin[2]
let pin_reruns = mean(run_reruns) * length(run_reruns)
print drift_3g10_deg drift_3g20_deg drift_3g30_deg swing_mvpp power_mw
print pin_3g10_mvpp pin_3g20_mvpp pin_3g30_mvpp pin_reruns
.endc
