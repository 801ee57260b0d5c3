* ILFD output buffer

.subckt ilfd_buffer tankp tankn outp outn ibuf vdd vss
* 2 um by 0.26 um meets 0.5 um2 for matching and keeps the tank load near 5 fF
* At 0.26 um the generator contacts every gate at both ends, so both inputs are tapped from one side.
XMp outn tankp ibuf vss sky130_fd_pr__nfet_01v8 L=0.26 W=2 nf=1
+ ad=0.29 as=0.29 pd=2.29 ps=2.29
XMn outp tankn ibuf vss sky130_fd_pr__nfet_01v8 L=0.26 W=2 nf=1
+ ad=0.29 as=0.29 pd=2.29 ps=2.29
* end dummies, off, sharing the drains
XMdl outn vss vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=2 nf=1
+ ad=0.29 as=0.58 pd=2.29 ps=4.58
XMdr outp vss vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=2 nf=1
+ ad=0.29 as=0.58 pd=2.29 ps=4.58
* 2.46 kohm at 0.08 mA keeps the 0.2 V drop of the 0.10 mA design, so the output's common mode and
* its 400 mVpp full switch hold, with the pole near 1.5 GHz into 30 fF; 1.41 um is a drawn width
XRp vdd outp vss sky130_fd_pr__res_high_po W=1.41 L=9.2
XRn vdd outn vss sky130_fd_pr__res_high_po W=1.41 L=9.2
.ends ilfd_buffer
