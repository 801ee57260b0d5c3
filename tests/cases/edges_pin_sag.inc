* Edge run with a pin that sags after calibration

* 6.2 kohm more on the pin from 50 ns on puts the first locked run 0.5% low
Bsag inj 0 I=(time > 50e-9) ? v(inj)/6200 : 0
Bwave outp 0 V=0.2*sin(2*3.14159265358979*1.6e9*time)
Voutn outn 0 0
