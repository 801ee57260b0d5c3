* ILFD class-C injection device

.subckt ilfd_inject inj tail sink gatebias vss
* 1 pF passes about 0.94 of the pin to the gate at 3.2 GHz
XCc inj gate sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* 5 kohm with Cc is a 32 MHz high-pass, far below 3.2 GHz
XRg gatebias gate vss sky130_fd_pr__res_high_po W=0.35 L=4.4
* The sink fixes the mean current, so the drive narrows the conduction into 2f0 pulses instead of
* raising the power. 48 um at minimum L keeps Vov low at that current for sharp pulses, and its 16
* fingers of 3 um put the tail on the 8 inner columns, which holds the common-source node at its
* square-law size.
XMt tail gate sink vss sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=16
+ ad=6.96 as=7.83 pd=52.64 ps=59.22
* 4 pF holds the source: its 2f0 ripple stays under 5% of the gate's at ff_cold with cap low
* four units, because the kit draws a MIM at most 30 um on a side
XCs1 sink vss sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCs2 sink vss sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCs3 sink vss sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCs4 sink vss sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
.ends ilfd_inject
