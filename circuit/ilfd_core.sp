* ILFD core

.subckt ilfd_core tankp tankn inj ibias ibuf code0 code1 code2 vdd vss
Xpair tankp tankn tail vss ilfd_pair
Xinject inj tail vtail vss ilfd_inject
Xbias ibias vtail ibuf vdd vss ilfd_bias
Xbank tankp tankn code0 code1 code2 vdd vss ilfd_bank

* wire loads, floorplan estimates until the core is extracted
Cwtankp tankp vss 25f
Cwtankn tankn vss 25f
Cwtail tail vss 20f
Cwinj inj vss 8f
Cwvtail vtail vss 5f
.ends ilfd_core
