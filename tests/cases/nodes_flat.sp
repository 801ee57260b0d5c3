Known answer: node capacitance with the tail gate under its extracted name
* expect tail_ff = 120 within 1%
* expect tankp_ff = 520 within 1%
* expect tankn_ff = 480 within 1%
* expect tail_gate_ff = 900 within 1%
.include ../../circuit/tank_inductor.sp

* a core of known capacitors, each node with a DC path through 1 Mohm

.subckt known_core tankp tankn inj
Cgate xinject_gate 0 300f
Ccouple inj xinject_gate 600f
Rgate xinject_gate 0 1meg
Ctail tail 0 100f
Ccross tail tankp 20f
Rtail tail 0 1meg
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
