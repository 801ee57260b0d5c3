* ILFD cross-coupled pair

.subckt ilfd_pair tankp tankn tail vss
* 85 um keeps gm at 1.5/Rp at ss_hot with the device share near 0.17 pF a node
* minimum L for the smallest capacitance per unit of gm
XMp tankp tankn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=85 nf=17
+ ad=13.05 as=13.05 pd=95.22 ps=95.22
XMn tankn tankp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=85 nf=17
+ ad=13.05 as=13.05 pd=95.22 ps=95.22
.ends ilfd_pair
