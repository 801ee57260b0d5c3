* Stand-in cells for the between bench
* ilfd_inject
.subckt ilfd_inject inj tail vtail vss
XCc inj gate sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends ilfd_inject

* ilfd_bank
.subckt ilfd_bank tankp tankn code0 code1 code2 vdd vss
XCf1 tankp tankn sky130_fd_pr__cap_mim_m3_1 w=10
+ l=10
XCf2 tankn tankp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCp0_0 tankp a0 sky130_fd_pr__cap_mim_m3_1 w=5.45 l=5.45
.ends ilfd_bank
