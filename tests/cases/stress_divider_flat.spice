* Whole divider extracted flat, with its inner nets named by their schematic path
.subckt ilfd vdd vss inj ibias code0 code1 code2 tankp tankn outp outn
X0 tankp tankn xcore_tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=8 l=0.15
X1 xcore_tail tankp tankn vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=8 l=0.15
X2 xcore_tail tankn tankp vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=8 l=0.15
X3 xcore_tail xcore_xinject_gate xcore_sink vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3 l=0.15
X4 xcore_xbias_casb ibias ibuf vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3.3 l=0.25
X5 xcore_xbank_b1 code1 xcore_xbank_a1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=0.15
X6 xcore_xbank_mid code1 xcore_xbank_off1 vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
X7 outn tankp ibuf vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.25
X8 ibuf tankn outp vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.25
X9 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=4.9
X10 xcore_sink xcore_xbias_vtail vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.4 l=0.75
C0 xcore_tail vss 1e-14
.ends
