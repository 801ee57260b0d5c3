Known answer: device voltages fail with every figure when the pin stays 5% low after two reruns
* expect pair_vgd >= 1000
* expect pair_vgs >= 1000
* expect pair_vds >= 1000
* expect reruns = 2 within 0%
* The clamp of the pin_low case holds the pin within 190 mV of ground from 50 ns on.
.include synthetic_fixture.inc
Bclamp inj 0 I=(time > 50e-9) ? max(v(inj)-0.19, 0)+min(v(inj)+0.19, 0) : 0
Bwave outp 0 V=0.2*sin(2*3.14159265358979*1.6e9*time)
Voutn outn 0 0
Bdrain drain 0 V=1.5+0.6*sin(2*3.14159265358979*1e9*time)
Vgate gate 0 0.3

.control
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 200
let startup_run = 0
let preset_code = 3
set ilfd_stress
set ilfd_stress_groups = ( pair tail )
set ilfd_stress_devices = ( pair n drain gate 0 )
set ilfd_stress_devices = ( $ilfd_stress_devices tail n drain gate 0 )
.endc

.include ../../bench/ilfd_measure.inc

.control
let pair_vgd = stress_gd[0]
let pair_vgs = stress_gs[0]
let pair_vds = stress_ds[0]
let reruns = run_reruns
print pair_vgd pair_vgs pair_vds reruns
.endc
.end
