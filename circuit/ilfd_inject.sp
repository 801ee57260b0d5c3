* ILFD tail injection device

.subckt ilfd_inject inj tail vtail vss
* 0.6 pF passes about 88% of the pin to the gate at 3.2 GHz
XCc inj gate sky130_fd_pr__cap_mim_m3_1 W=17 L=17
* 5 kohm with Cc is a 50 MHz high-pass, far below 3.2 GHz
XRg vtail gate vss sky130_fd_pr__res_high_po W=0.35 L=4.4
* 0.25 mA free-running, 10 times the reference because the tail sits at the higher drain voltage
* the width sets a low Vov, so 400 mVpp modulates the tail past cut-off for a strong 2f0 current
* 1.2 um fingers, shared with the reference: 2.4 um fingers bin to a higher threshold, which
* raised Vov at ss_hot from 96 to 116 mV and cut the modulation depth to 1.52
XMt tail gate vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=48 nf=40
+ ad=6.96 as=7.308 pd=59.6 ps=62.58
.ends ilfd_inject
