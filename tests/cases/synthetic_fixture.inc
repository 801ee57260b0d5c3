* Synthetic stand-in for the divider

.param vdd=1.8 ibias_source=20u

* 1.8 kohm on the supply and 20 uA into 10 kohm draw 1.02 mA, 1.836 mW
Vsup vdd 0 PWL(0 {vdd} 1 {vdd})
Rsupply vdd 0 1.8k
Ibias vdd ibias PWL(0 {ibias_source} 1 {ibias_source})
Rbias ibias 0 10k

Vcode0 code0 0 PWL(0 0 1 0)
Vcode1 code1 0 PWL(0 0 1 0)
Vcode2 code2 0 PWL(0 0 1 0)
Rcode0 code0 0 1meg
Rcode1 code1 0 1meg
Rcode2 code2 0 1meg

* 100 ohm into 100 ohm halves the source at the pin
Vinj inj_drive 0 SIN(0 0 3.2e9 0)
Rinj inj_drive inj 100
* phase step of the injection, as the Norton current of a second sine behind Rinj
Iphase 0 inj SIN(0 0 3.2e9 0)
Rpin inj 0 100

* the tank is still unless a deck drives tankp
Rtankp tankp 0 1k
Vtankn tankn 0 0
Vseed seed 0 PWL(0 0 10p 1m)
Rseed seed 0 1k
