* CML divide-by-2 reference

* clocked D latch, transparent while ck is high
.subckt cml_latch d dn ck ckb q qn vtail vdd vss load_length=10 clock_width=6 input_width=3 hold_width=1.5
* Eight copies of the reference device carry 8 Iref. One 16 um device of eight fingers
* carried 10% more, because the kit's model depends on the finger count.
XMt1 tail vtail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2 tail vtail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt3 tail vtail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt4 tail vtail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt5 tail vtail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt6 tail vtail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt7 tail vtail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt8 tail vtail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock pair, 1 um per 10 uA of tail, so 200 mV of clock steers the whole tail
XMc1 track ck tail vss sky130_fd_pr__nfet_01v8 L=0.15 W={clock_width} nf=1
+ ad={0.29 * clock_width} as={0.29 * clock_width} pd={2 * (clock_width + 0.29)} ps={2 * (clock_width + 0.29)}
XMc2 hold ckb tail vss sky130_fd_pr__nfet_01v8 L=0.15 W={clock_width} nf=1
+ ad={0.29 * clock_width} as={0.29 * clock_width} pd={2 * (clock_width + 0.29)} ps={2 * (clock_width + 0.29)}

* input pair, 1 um per 20 uA, near weak inversion for the most gm per current
XMd1 qn d track vss sky130_fd_pr__nfet_01v8 L=0.15 W={input_width} nf=1
+ ad={0.29 * input_width} as={0.29 * input_width} pd={2 * (input_width + 0.29)} ps={2 * (input_width + 0.29)}
XMd2 q dn track vss sky130_fd_pr__nfet_01v8 L=0.15 W={input_width} nf=1
+ ad={0.29 * input_width} as={0.29 * input_width} pd={2 * (input_width + 0.29)} ps={2 * (input_width + 0.29)}

* Hold pair at half the input pair's width, which still regenerates and loads the
* output less. At the input pair's width the divider stopped dividing at 60 uA of tail.
XMh1 qn q hold vss sky130_fd_pr__nfet_01v8 L=0.15 W={hold_width} nf=1
+ ad={0.29 * hold_width} as={0.29 * hold_width} pd={2 * (hold_width + 0.29)} ps={2 * (hold_width + 0.29)}
XMh2 q qn hold vss sky130_fd_pr__nfet_01v8 L=0.15 W={hold_width} nf=1
+ ad={0.29 * hold_width} as={0.29 * hold_width} pd={2 * (hold_width + 0.29)} ps={2 * (hold_width + 0.29)}

* loads, 0.6 V at the whole tail, so the outputs reach 300 mVpp on 30 fF before they settle
XRp vdd q vss sky130_fd_pr__res_high_po W=0.35 L={load_length}
XRn vdd qn vss sky130_fd_pr__res_high_po W=0.35 L={load_length}
.ends cml_latch

* master-slave divider, sized from the tail current of one latch
.subckt cml_divider clkp clkn outp outn iref vdd vss tail_current=60u
* Every width scales with the tail, so the current density and gain hold from one
* tail setting to the next.
.param clock_width={max(0.42, tail_current / 10u)}
.param input_width={max(0.42, tail_current / 20u)}
.param hold_width={max(0.42, tail_current / 40u)}

* Lengths come from R = 995 ohm/um * L + 963 ohm for W = 0.35 um, fitted on the kit's
* res_high_po at tt and 27 C.
.param load_length={(0.6 / tail_current - 963) / 995}
.param bias_length={(8 * 0.45 / tail_current - 963) / 995}

* mirror reference, a 2 um finger at L = 0.5 um for matching and output resistance
XMr vtail vtail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Iref drops 0.45 V here, which puts the clock common mode where the tail stays saturated
* and the clock pair stays out of triode, at no extra current.
XRcm iref vtail vss sky130_fd_pr__res_high_po W=0.35 L={bias_length}

* clock DC block, 200 fF, so the gates' few femtofarads take little of the pin's amplitude
XCbp clkp ckp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCbn clkn ckn sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* 21 kohm clock bias feeds, which with the block put the high-pass corner near 40 MHz
XRbp iref ckp vss sky130_fd_pr__res_high_po W=0.35 L=20.6
XRbn iref ckn vss sky130_fd_pr__res_high_po W=0.35 L=20.6

* master tracks the slave's inverted output while clk is high, slave tracks the master while clk is low
Xmaster outn outp ckp ckn mq mqn vtail vdd vss cml_latch load_length={load_length}
+ clock_width={clock_width} input_width={input_width} hold_width={hold_width}
Xslave mq mqn ckn ckp outp outn vtail vdd vss cml_latch load_length={load_length}
+ clock_width={clock_width} input_width={input_width} hold_width={hold_width}
.ends cml_divider
