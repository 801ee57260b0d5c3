* Flat core in the extracted form, for the stress bench
.subckt ilfd_core tankp tankn inj ibias ibuf code0 code1 code2 vdd vss
X1 tankp tankn tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15
X2 tail tankp tankn vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15
X3 tail tankn tankp vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15
X4 sink xinject_gate tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3 l=0.15
X5 xbias_casb ibias ibuf vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1.2 l=0.25
X6 xbank_b1 code1 xbank_a1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=0.15
X7 xbank_mid code1 xbank_off1 vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
X8 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15
X9 xbank_off1 vdd xbias_casr vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
X10 xbank_off1 xbank_a1 vss sky130_fd_pr__res_high_po_0p35 l=17.64
X11 vss xbias_vtail sink vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.4 l=0.75
C1 tail vss 1e-14
.ends
.subckt ilfd_buffer tankp tankn outp outn ibuf vdd vss
XMp outn tankp ibuf vss sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1
.ends ilfd_buffer
