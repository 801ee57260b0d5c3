* ILFD centring bank

.subckt ilfd_bank tankp tankn code0 code1 code2 vdd vss
* fixed tank capacitance, 0.85 pF a side as 0.43 pF across the tank
* 10.13 um centres both bank ends on the drawn divider: ss_hot at code 0 and ff_cold at code 7
* the halves face opposite ways so each tank node sees one top and one bottom plate
XCf1 tankp tankn sky130_fd_pr__cap_mim_m3_1 W=10.13 L=10.13
XCf2 tankn tankp sky130_fd_pr__cap_mim_m3_1 W=10.13 L=10.13

* tank loss: 2.5 kohm lowers the loaded Q to about 6, which widens the lock window at no power
XRt tankp tankn vss sky130_fd_pr__res_high_po W=0.35 L=2.45

* branch bias divider, about 7.5 uA: mid near half the supply, low near 0.35 V
* An off branch held at vdd put the tank swing on top of vdd across its switch, past the kit's
* 1.95 V, so it sits at mid. An on branch picks up the tank's 2f0 common-mode ripple through its
* MIMs, so it sits at low rather than 0 V to keep that ripple off its switch's gate-source voltage.
XRm1 vdd mid vss sky130_fd_pr__res_high_po W=0.35 L=128
XRm2 mid low vss sky130_fd_pr__res_high_po W=0.35 L=80
XRm3 low vss vss sky130_fd_pr__res_high_po W=0.35 L=48

* bit 0, 1 unit of 47 fF a side
XCp0_0 tankp a0 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=4.57
XCn0_0 tankn b0 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=4.57
* 5 um a unit holds the branch Q near 30 at ss_hot, where the switch is weakest
XMs0 a0 code0 b0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=2
+ ad=0.725 as=1.45 pd=5.58 ps=11.16
* 50 kohm to the switch bias keeps the off branch's loss under 1% of the tank's
XRa0 a0 off0 vss sky130_fd_pr__res_high_po W=0.35 L=52.9
XRb0 b0 off0 vss sky130_fd_pr__res_high_po W=0.35 L=52.9
* the inverter lifts an off branch to mid so the tank swing cannot turn its switch on, and pulls an on one to low
XMd0 off0 code0 low vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu0 off0 code0 mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units of 47 fF a side
XCp1_0 tankp a1 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=4.57
XCn1_0 tankn b1 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=4.57
XCp1_1 tankp a1 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=4.57
XCn1_1 tankn b1 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=4.57
XMs1 a1 code1 b1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=4
+ ad=1.45 as=2.175 pd=11.16 ps=16.74
XRa1 a1 off1 vss sky130_fd_pr__res_high_po W=0.35 L=52.9
XRb1 b1 off1 vss sky130_fd_pr__res_high_po W=0.35 L=52.9
XMd1 off1 code1 low vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu1 off1 code1 mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units of 47 fF a side
XCp2_0 tankp a2 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=4.57
XCn2_0 tankn b2 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=4.57
XCp2_1 tankp a2 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=4.57
XCn2_1 tankn b2 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=4.57
XCp2_2 tankp a2 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=4.57
XCn2_2 tankn b2 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=4.57
XCp2_3 tankp a2 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=4.57
XCn2_3 tankn b2 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=4.57
XMs2 a2 code2 b2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=8
+ ad=2.9 as=3.625 pd=22.32 ps=27.9
XRa2 a2 off2 vss sky130_fd_pr__res_high_po W=0.35 L=52.9
XRb2 b2 off2 vss sky130_fd_pr__res_high_po W=0.35 L=52.9
XMd2 off2 code2 low vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu2 off2 code2 mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ilfd_bank
