* ILFD cross-coupled pair

.subckt ilfd_pair tankp tankn tail vss
* 84 um in 16 fingers, an even count for the common-centroid layout; 85 um kept gm at 1.5/Rp at ss_hot
* minimum L for the smallest capacitance per unit of gm
XMp tankp tankn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=84 nf=16
+ ad=12.18 as=13.7025 pd=88.64 ps=99.72
XMn tankn tankp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=84 nf=16
+ ad=12.18 as=13.7025 pd=88.64 ps=99.72
.ends ilfd_pair
