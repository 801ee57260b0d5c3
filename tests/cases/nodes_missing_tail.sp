Known answer: a core with no tail node reads -1 there
* expect tail_ff <= -1
* expect tankp_ff = 500 within 1%
* expect tankn_ff = 480 within 1%
* expect tail_gate_ff <= -1
.include ../../circuit/tank_inductor.sp

.subckt known_core tankp tankn inj
Ctankp tankp 0 500f
Ctankn tankn 0 480f
.ends

.subckt known_top tankp tankn inj
Xcore tankp tankn inj known_core
.ends

Vsup vdd 0 1.8
Rinj inj 0 100
Xdut tankp tankn inj known_top
Vseed tankp tankp_coil 0
Xcoil tankp_coil tankn vdd tank_inductor

.include ../../bench/ilfd_nodes.inc
.end
