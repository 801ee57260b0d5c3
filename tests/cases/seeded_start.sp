Known answer: only a seeded tank starts
* expect seeded_mvpp >= 200
* expect unseeded_mvpp <= 1
* The divider is balanced and its injection is common mode, so without the 1 mV
* step its tank stays at the operating point.
.include ../../build/tests/kit_tt.spice
.include ../../circuit/ilfd_pair.sp
.include ../../circuit/ilfd_inject.sp
.include ../../circuit/ilfd_bias.sp
.include ../../circuit/ilfd_bank.sp
.include ../../circuit/ilfd_buffer.sp
.param vdd=1.8
.include ../../bench/ilfd_fixture.inc

.control
save v(tankp) v(tankn)
define spread(signal, mask) vecmax(signal * mask - 10 * (1 - mask)) - vecmin(signal * mask + 10 * (1 - mask))
alter @vcode0[pwl] = [ 0 1.8 1 1.8 ]
alter @vcode1[pwl] = [ 0 1.8 1 1.8 ]

* run with the fixture's seed step
tran 2p 60n
let late = time ge 55e-9
let wave = v(tankp) - v(tankn)
let seeded = 1000 * spread(wave, late)
set result = "$&seeded"
setplot const
destroy all
let seeded_mvpp = $result

* run again with no seed
alter @vseed[pwl] = [ 0 0 1 0 ]
tran 2p 60n
let late = time ge 55e-9
let wave = v(tankp) - v(tankn)
let unseeded = 1000 * spread(wave, late)
set result = "$&unseeded"
setplot const
destroy all
let unseeded_mvpp = $result
print seeded_mvpp unseeded_mvpp
.endc
.end
