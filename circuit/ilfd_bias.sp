* ILFD bias mirror

.subckt ilfd_bias ibias sink ibuf vdd vss
* reference, two 2.4 um fingers at L 0.75: the long gate keeps the sink's sigma under 4%
XMr casr vtail vss vss sky130_fd_pr__nfet_01v8 L=0.75 W=4.8 nf=2
+ ad=0.696 as=1.392 pd=5.38 ps=10.76
* reference cascode, at about the sink cascode's current density
XMrc vtail ibias casr vss sky130_fd_pr__nfet_01v8 L=0.25 W=2.4 nf=2
+ ad=0.348 as=0.696 pd=2.98 ps=5.96
* 10 kohm drops 0.2 V at 20 uA, which holds the reference's drain near the sink's
XRc ibias vtail vss sky130_fd_pr__res_high_po W=0.35 L=9.9

* core sink, 16 times the reference
* Its drain, the injection device's source, sits near 0.2 V like the reference's, so the ratio is
* the width ratio.
XMs sink vtail vss vss sky130_fd_pr__nfet_01v8 L=0.75 W=76.8 nf=32
+ ad=11.14 as=11.83 pd=86.08 ps=91.46

* buffer sink, 4 times the reference: 0.08 mA
XMb casb vtail vss vss sky130_fd_pr__nfet_01v8 L=0.75 W=19.2 nf=8
+ ad=2.784 as=3.48 pd=21.52 ps=26.9
* sink cascode, on the reference cascode's gate at about its current density
XMbc ibuf ibias casb vss sky130_fd_pr__nfet_01v8 L=0.25 W=13.2 nf=4
+ ad=1.914 as=2.871 pd=14.36 ps=21.54

* 2 pF from ibias to vdd, in two units, lifts ibias and the injection gate that it biases with the
* supply ramp, so start-up does not wait for 20 uA to charge the coupling MIM. It also keeps the
* gate's 2f0 ripple off the pin.
XCib1 ibias vdd sky130_fd_pr__cap_mim_m3_1 W=24 L=21.5
XCib2 ibias vdd sky130_fd_pr__cap_mim_m3_1 W=24 L=21.5
.ends ilfd_bias
