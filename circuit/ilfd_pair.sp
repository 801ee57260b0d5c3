* ILFD cross-coupled pair

.subckt ilfd_pair tankp tankn tail vss
* 64 um holds the shared tail node near 0.15 pF with its wire, at a gm that still starts ss_hot in 50 ns
* minimum L for the smallest capacitance per unit of gm
* 8 fingers of 8 um, a multiple of 4 for the ABBA layout, and half the extracted devices of 4 um fingers
XMp tankp tankn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9
XMn tankn tankp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9

* end dummies, one pair finger each, held off
* Each shares its source column with the pair's end finger, whose source area is counted above,
* so only its outer column is given here.
XMdl vss vss tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1
+ ad=2.32 as=0 pd=16.58 ps=0
XMdr vss vss tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1
+ ad=2.32 as=0 pd=16.58 ps=0
.ends ilfd_pair
