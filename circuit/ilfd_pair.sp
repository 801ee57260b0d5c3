* ILFD cross-coupled pair

.subckt ilfd_pair tankp tankn tail vss
* 64 um holds the shared tail node near 0.15 pF with its wire, at a gm that still starts ss_hot in 50 ns
* minimum L for the smallest capacitance per unit of gm
* 16 fingers of 4 um, an even count for the common-centroid layout
XMp tankp tankn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22
XMn tankn tankp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22
.ends ilfd_pair
