* ILFD bench fixture

.include ../circuit/ilfd_core.sp
.include ../circuit/ilfd.sp
.include ../circuit/tank_inductor.sp
.include ../circuit/ilfd_buffer.sp

.param ibias_source=20u

* supply, bias reference and code levels, ramped together by the start-up run
Vsup vdd 0 PWL(0 {vdd} 1 {vdd})
Ibias vdd ibias PWL(0 {ibias_source} 1 {ibias_source})

* static code pins through 1 kohm
Vcode0 code0_drive 0 PWL(0 0 1 0)
Vcode1 code1_drive 0 PWL(0 0 1 0)
Vcode2 code2_drive 0 PWL(0 0 1 0)
Rcode0 code0_drive code0 1k
Rcode1 code1_drive code1 1k
Rcode2 code2_drive code2 1k

* injection from 100 ohm, scaled by the include so that the pin sees the stated amplitude
Vinj inj_drive 0 SIN(0 0 3.2e9 0)
Rinj inj_drive inj 100
* phase step of the injection, as the Norton current of a second sine behind Rinj
* A series source would add a node, and the new ordering lets an unseeded tank start from roundoff.
Iphase 0 inj SIN(0 0 3.2e9 0)

Xdut vdd 0 inj ibias code0 code1 code2 tankp tankn outp outn ilfd

* tank inductor with the seed step in series with one side
Vseed tankp tankp_coil PWL(0 0 10p 1m)
Xcoil tankp_coil tankn vdd tank_inductor

* the next stage's input
Cloadp outp 0 30f
Cloadn outn 0 30f
