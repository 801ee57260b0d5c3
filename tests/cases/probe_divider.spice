* Flat divider in the extracted form, for the pair probe
.subckt ilfd vdd vss inj ibias code0 code1 code2 tankp tankn outp outn
X1 tankp tankn xcore_tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15
X2 xcore_tail tankp tankn vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15
X3 xcore_tail xcore_xinject_gate vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1.2 l=0.25
X4 outn tankp ibuf vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.26
X5 ibuf tankn outp vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.26
C1 xcore_tail vss 1e-14
.ends
