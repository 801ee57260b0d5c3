* ILFD output buffer

.subckt ilfd_buffer tankp tankn outp outn ibuf vdd vss
* 2 um by 0.25 um meets 0.5 um2 for matching and keeps the tank load near 5 fF
XMp outn tankp ibuf vss sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn outp tankn ibuf vss sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 kohm at 0.10 mA gives 400 mVpp with its pole near 1.9 GHz into 30 fF
XRp vdd outp vss sky130_fd_pr__res_high_po W=1 L=4.9
XRn vdd outn vss sky130_fd_pr__res_high_po W=1 L=4.9
.ends ilfd_buffer
