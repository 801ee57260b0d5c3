* Tank inductor model

* 8 nH with 8.04 ohm a side, Q of 10 at 1.6 GHz, uncoupled, outside the core
.subckt tank_inductor tankp tankn vdd
Lp vdd midp 8n
Rp midp tankp 8.04
Ln vdd midn 8n
Rn midn tankn 8.04
.ends tank_inductor
