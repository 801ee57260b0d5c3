* Flat core in the extracted form, for the pair probe
.subckt ilfd_core tankp tankn inj ibias ibuf code0 code1 code2 vdd vss
X1 tankp tankn tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15
X2 tail tankp tankn vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15
X3 tail inject_gate vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1.2 l=0.25
X4 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15
C1 tail vss 1e-14
.ends
