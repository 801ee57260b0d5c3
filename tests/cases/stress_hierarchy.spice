* Hierarchical core, for the stress bench
.subckt ilfd_bank tankp tankn code0 code1 code2 vdd vss
XMs1 a1 code1 b1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=4
+ ad=1.45 as=2.175 pd=11.16 ps=16.74
XMu1 off1 code1 mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XRm1 vdd mid vss sky130_fd_pr__res_high_po W=0.35 L=128
.ends ilfd_bank
.subckt ilfd_pair tankp tankn tail vss
XMp tankp tankn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=16
.ends ilfd_pair
.subckt ilfd_core tankp tankn inj ibias ibuf code0 code1 code2 vdd vss
Xpair tankp tankn tail vss ilfd_pair
Xbank tankp tankn code0 code1 code2 vdd vss ilfd_bank
.ends ilfd_core
.subckt ilfd_buffer tankp tankn outp outn ibuf vdd vss
XMn outp tankn ibuf vss sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1
.ends ilfd_buffer
