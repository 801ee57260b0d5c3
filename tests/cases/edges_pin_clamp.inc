* Edge run with a pin held 5% low

* a 1 ohm clamp at 190 mV from 50 ns on, which no rescale of the source gets past
Bclamp inj 0 I=(time > 50e-9) ? max(v(inj)-0.19, 0)+min(v(inj)+0.19, 0) : 0
Bwave outp 0 V=0.2*sin(2*3.14159265358979*1.6e9*time)
Voutn outn 0 0
