Known answer: the smallest of three swings, frequencies rising
* expect swing = 116.14 within 1%
* The output is the pin through a 1 GHz RC low-pass with gain 1, so at 3.3 GHz its swing is
* 400 mVpp / sqrt(1 + 3.3^2) = 116.14 mVpp, the smallest of the three.
.include synthetic_fixture.inc
Rfilter inj outp 159.155
Cfilter outp 0 1p
Voutn outn 0 0

.control
compose inj_freq values 3.1e9 3.2e9 3.3e9
let inj_vpp = 0.4
let run_ns = 300
let startup_run = 0
let preset_code = 3
.endc

.include ../../bench/ilfd_measure.inc

.control
let swing = swing_least
print swing
.endc
.end
