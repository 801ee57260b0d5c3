* Injection phase at the pin

* I/Q mixers against the unstepped injection
Bmixi mixi 0 V=v(inj)*sin(2*3.14159265358979*3.2e9*time)
Bmixq mixq 0 V=v(inj)*cos(2*3.14159265358979*3.2e9*time)

* two 160 MHz poles each, to keep the 6.4 GHz product out of the phase
Rmixi1 mixi lowi1 1k
Cmixi1 lowi1 0 1p
Rmixi2 lowi1 lowi 1k
Cmixi2 lowi 0 1p
Rmixq1 mixq lowq1 1k
Cmixq1 lowq1 0 1p
Rmixq2 lowq1 lowq 1k
Cmixq2 lowq 0 1p

* 0 before the phase step, pi after it
Bphase inj_phase 0 V=acos(v(lowi)/sqrt(v(lowi)*v(lowi)+v(lowq)*v(lowq)+1e-12))
