* Hierarchical core, for the pair probe
.subckt ilfd_pair tankp tankn tail vss
XMp tankp tankn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22
XMn tankn tankp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22
.ends ilfd_pair
.subckt ilfd_core tankp tankn inj ibias ibuf code0 code1 code2 vdd vss
Xpair tankp tankn tail vss ilfd_pair
Xinject inj tail vtail vss ilfd_inject
.ends ilfd_core
