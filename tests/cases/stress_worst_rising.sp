Known answer: the worst device of a group over two runs, runs at 3.10 then 3.30 GHz, the smaller device listed first
* expect pair_vgd = 1.51 within 0.7%
* expect pair_vds = 1.51 within 0.7%
* expect spare_vgd >= 1000
* The node fast is 0.5 V plus the current of 1 fF on the pin, scaled to 1 V at the peak slope of
* 400 mVpp at 3.30 GHz, so it peaks near 1.51 V at 3.30 GHz (the pin lies within 1.000 to 1.010 of
* 400 mVpp, and the first step adds about 0.5%) and near 1.44 V at 3.10 GHz. The node small peaks at
* 1.2 V in both runs. ngspice's ddt keeps its history across runs, so the slope is taken from a capacitor.
.include synthetic_fixture.inc
Bwave outp 0 V=0.2*sin(2*3.14159265358979*1.6e9*time)
Voutn outn 0 0
Cslope inj slope 1f
Vslope slope 0 0
Hslope rise 0 Vslope 241144
Bfast fast 0 V=0.5+v(rise)
Bsmall small 0 V=0.7+0.5*sin(2*3.14159265358979*1e9*time)

.control
compose inj_freq values 3.1e9 3.3e9
let inj_vpp = 0.4
let run_ns = 40
let startup_run = 0
let preset_code = 3
set ilfd_stress
set ilfd_stress_groups = ( pair spare )
set ilfd_stress_devices = ( pair n small 0 0 )
set ilfd_stress_devices = ( $ilfd_stress_devices pair n fast 0 0 )
.endc

.include ../../bench/ilfd_measure.inc

.control
let pair_vgd = stress_gd[0]
let pair_vds = stress_ds[0]
let spare_vgd = stress_gd[1]
print pair_vgd pair_vds spare_vgd
.endc
.end
