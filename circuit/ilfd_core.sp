* ILFD core

.subckt ilfd_core tankp tankn inj ibias ibuf code0 code1 code2 vdd vss
Xpair tankp tankn tail vss ilfd_pair
Xinject inj tail vtail vss ilfd_inject
Xbias ibias vtail ibuf vdd vss ilfd_bias
Xbank tankp tankn code0 code1 code2 vdd vss ilfd_bank

* wire loads, estimates until the core is extracted
Cwtankp tankp vss 10f
Cwtankn tankn vss 10f
Cwtail tail vss 5f
Cwinj inj vss 5f
Cwvtail vtail vss 3f
.ends ilfd_core
