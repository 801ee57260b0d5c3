Known answer: device voltages of set waves, by device type, terminal order and ground
* expect pair_vgd = 1.8 within 0.5%
* expect pair_vgs = 0.3 within 0.5%
* expect pair_vds = 1.9 within 0.5%
* expect switch_vgd = 0.3 within 0.5%
* expect switch_vgs = 1.8 within 0.5%
* expect switch_vds = 1.9 within 0.5%
* expect tail_vgd = 1.8 within 0.5%
* expect tail_vgs = 0.3 within 0.5%
* expect tail_vds = 1.9 within 0.5%
* expect mirror_vgd = 2.1 within 0.5%
* expect mirror_vgs = 0 within 0%
* expect mirror_vds = 2.1 within 0.5%
* expect buffer_vgd >= 1000
* The drain swings 0.9 to 2.1 V, the gate sits at 0.3 V and the source swings 0.2 to 0.6 V against
* the drain, so the nfet reads 1.8 V gate-drain, 0.3 V gate-source and 1.9 V drain-source. The pfet on
* the same nets swaps the first two, the tail lists the nfet with drain and source exchanged, and the
* mirror device has gate and source at ground. The buffer group has no device.
.include synthetic_fixture.inc
Bwave outp 0 V=0.2*sin(2*3.14159265358979*1.6e9*time)
Voutn outn 0 0
Bdrain drain 0 V=1.5+0.6*sin(2*3.14159265358979*1e9*time)
Vgate gate 0 0.3
Bsource source 0 V=0.4-0.2*sin(2*3.14159265358979*1e9*time)

.control
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 40
let startup_run = 0
let preset_code = 3
set ilfd_stress
set ilfd_stress_groups = ( pair tail switch mirror buffer )
set ilfd_stress_devices = ( pair n drain gate source )
set ilfd_stress_devices = ( $ilfd_stress_devices switch p drain gate source )
set ilfd_stress_devices = ( $ilfd_stress_devices tail n source gate drain )
set ilfd_stress_devices = ( $ilfd_stress_devices mirror n drain 0 0 )
.endc

.include ../../bench/ilfd_measure.inc

.control
let pair_vgd = stress_gd[0]
let pair_vgs = stress_gs[0]
let pair_vds = stress_ds[0]
let tail_vgd = stress_gd[1]
let tail_vgs = stress_gs[1]
let tail_vds = stress_ds[1]
let switch_vgd = stress_gd[2]
let switch_vgs = stress_gs[2]
let switch_vds = stress_ds[2]
let mirror_vgd = stress_gd[3]
let mirror_vgs = stress_gs[3]
let mirror_vds = stress_ds[3]
let buffer_vgd = stress_gd[4]
print pair_vgd pair_vgs pair_vds tail_vgd tail_vgs tail_vds switch_vgd switch_vgs switch_vds
print mirror_vgd mirror_vgs mirror_vds buffer_vgd
.endc
.end
