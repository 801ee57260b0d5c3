* ILFD core

.subckt ilfd_core tankp tankn inj ibias ibuf code0 code1 code2 vdd vss
Xpair tankp tankn tail vss ilfd_pair
Xinject inj tail sink ibias vss ilfd_inject
Xbias ibias sink ibuf vdd vss ilfd_bias
Xbank tankp tankn code0 code1 code2 vdd vss ilfd_bank
.ends ilfd_core
