Known answer: a device list that lacks a word fails every group
* expect pair_vgd >= 1000
* expect pair_vgs >= 1000
* expect pair_vds >= 1000
* expect tail_vgd >= 1000
* The second device has no source net, so no device can be read from the list.
.include synthetic_fixture.inc
Bwave outp 0 V=0.2*sin(2*3.14159265358979*1.6e9*time)
Voutn outn 0 0
Bdrain drain 0 V=1.5+0.6*sin(2*3.14159265358979*1e9*time)
Vgate gate 0 0.3

.control
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 40
let startup_run = 0
let preset_code = 3
set ilfd_stress
set ilfd_stress_groups = ( pair tail )
set ilfd_stress_devices = ( pair n drain gate 0 )
set ilfd_stress_devices = ( $ilfd_stress_devices tail n drain gate )
.endc

.include ../../bench/ilfd_measure.inc

.control
let pair_vgd = stress_gd[0]
let pair_vgs = stress_gs[0]
let pair_vds = stress_ds[0]
let tail_vgd = stress_gd[1]
print pair_vgd pair_vgs pair_vds tail_vgd
.endc
.end
