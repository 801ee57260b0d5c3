* ILFD output buffer

.subckt ilfd_buffer tankp tankn outp outn ibuf vdd vss
* 4 um by 0.26 um gives 1.04 um2 for matching and about 7.4 fF on each tank node
* At 0.26 um the generator contacts every gate at both ends, so both inputs are tapped from one side.
XMp outn tankp ibuf vss sky130_fd_pr__nfet_01v8 L=0.26 W=4 nf=1
+ ad=0.58 as=0.58 pd=4.29 ps=4.29
XMn outp tankn ibuf vss sky130_fd_pr__nfet_01v8 L=0.26 W=4 nf=1
+ ad=0.58 as=0.58 pd=4.29 ps=4.29
* end dummies, off, sharing the drains
XMdl outn vss vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=4 nf=1
+ ad=0.58 as=1.16 pd=4.29 ps=8.58
XMdr outp vss vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=4 nf=1
+ ad=0.58 as=1.16 pd=4.29 ps=8.58
* About 4.9 kohm, because the swing cannot exceed 2 I R. That puts the pole near 1 GHz into 30 fF, but
* keeps 0.8 of the tank free-running and 300 mVpp at ff_cold with the reference at 16 uA; 1.41 um is drawn.
XRp vdd outp vss sky130_fd_pr__res_high_po W=1.41 L=19
XRn vdd outn vss sky130_fd_pr__res_high_po W=1.41 L=19
.ends ilfd_buffer
