InilockDivider drive bench
* Power and output swing while locked at 3.20 GHz at one pin amplitude, drive_vpp in Vpp
* (signoff sim ... drive --at drive_vpp=0.15,0.25,0.4,0.6,0.8). The amplitude sweep of the datasheet.
.include ilfd_fixture.inc

.param drive_vpp=0.4
.csparam drive_vpp_set={drive_vpp}

.control
compose inj_freq values 3.2e9
let inj_vpp = drive_vpp_set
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
print drift_deg swing_mvpp power_mw pin_mvpp pin_reruns
.endc
