* ILFD bias mirror

.subckt ilfd_bias ibias vtail ibuf vdd vss
* reference, four of the tail's 1.2 um fingers
XMr casr vtail vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=4.8 nf=4
+ ad=0.696 as=1.044 pd=5.96 ps=8.94
* reference cascode, at about the sink cascode's current density
XMrc vtail ibias casr vss sky130_fd_pr__nfet_01v8 L=0.25 W=2.4 nf=2
+ ad=0.348 as=0.696 pd=2.98 ps=5.96
* 10 kohm drops 0.2 V at 20 uA, which holds the reference's drain near Vdsat
XRc ibias vtail vss sky130_fd_pr__res_high_po W=0.35 L=9.9

* buffer sink, 4 times the reference in its 1.2 um fingers: 0.08 mA, down from 0.10 mA to keep
* ff_cold's locked power at 1.39 mW, so that mismatch samples stay under 1.5 mW
XMb casb vtail vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=19.2 nf=16
+ ad=2.784 as=3.132 pd=23.84 ps=26.82
* sink cascode, on the reference cascode's gate at about its current density
XMbc ibuf ibias casb vss sky130_fd_pr__nfet_01v8 L=0.25 W=13.2 nf=4
+ ad=1.914 as=2.871 pd=14.36 ps=21.54

* Returned to vdd rather than vss, 0.6 pF lifts vtail with the supply ramp by about
* its final value, so start-up does not wait for 20 uA to charge Cc and the gates.
XCd vtail vdd sky130_fd_pr__cap_mim_m3_1 W=17 L=17
.ends ilfd_bias
