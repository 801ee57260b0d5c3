* ILFD node capacitance

* AC probes and holds
* Each node gets a current probe and a 1 F hold. The node under test drops its hold, every other
* probed node and the injection pin stay at AC ground, and C = Im(I/V)/omega with I = 1.
Iprobe_tail 0 xdut.xcore.tail DC 0 AC 0
Chold_tail xdut.xcore.tail 0 1
Iprobe_tankp 0 tankp DC 0 AC 0
Chold_tankp tankp 0 1
Iprobe_tankn 0 tankn DC 0 AC 0
Chold_tankn tankn 0 1
Chold_inj inj 0 1

* tail gate
* signoff maps xcore.xinject.gate to the extracted divider's name. A netlist that lacks the node gets
* one of its own, held up by 1 Tohm, which reads zero.
Iprobe_gate 0 xdut.xcore.xinject.gate DC 0 AC 0
Chold_gate xdut.xcore.xinject.gate 0 1
Rtie_gate xdut.xcore.xinject.gate 0 1e12

.control
* raise the inductors to 1 H, so that their admittance drops out and the operating point stays
alter @l.xcoil.lp[inductance] = 1
alter @l.xcoil.ln[inductance] = 1

* tail at 2f0
alter chold_tail = 1e-24
alter @iprobe_tail[acmag] = 1
ac lin 1 3.2e9 3.2e9
let c = real(1e15 * imag(1 / v(xdut.xcore.tail)) / (2 * pi * frequency))
set tail_ff = "$&c"
setplot const
destroy all
alter chold_tail = 1
alter @iprobe_tail[acmag] = 0

* tank nodes at f0
alter chold_tankp = 1e-24
alter @iprobe_tankp[acmag] = 1
ac lin 1 1.6e9 1.6e9
let c = real(1e15 * imag(1 / v(tankp)) / (2 * pi * frequency))
set tankp_ff = "$&c"
setplot const
destroy all
alter chold_tankp = 1
alter @iprobe_tankp[acmag] = 0
alter chold_tankn = 1e-24
alter @iprobe_tankn[acmag] = 1
ac lin 1 1.6e9 1.6e9
let c = real(1e15 * imag(1 / v(tankn)) / (2 * pi * frequency))
set tankn_ff = "$&c"
setplot const
destroy all
alter chold_tankn = 1
alter @iprobe_tankn[acmag] = 0

* tail gate at 2f0
alter chold_gate = 1e-24
alter @iprobe_gate[acmag] = 1
ac lin 1 3.2e9 3.2e9
let c = real(1e15 * imag(1 / v(xdut.xcore.xinject.gate)) / (2 * pi * frequency))
set gate_ff = "$&c"
setplot const
destroy all
alter chold_gate = 1
alter @iprobe_gate[acmag] = 0

let tail_ff = $tail_ff
let tankp_ff = $tankp_ff
let tankn_ff = $tankn_ff
let tail_gate_ff = $gate_ff

* report a node that the netlist lacks, which reads about zero, as -1
if tail_ff lt 1
  let tail_ff = -1
end
if tankp_ff lt 1
  let tankp_ff = -1
end
if tankn_ff lt 1
  let tankn_ff = -1
end
if tail_gate_ff lt 1
  let tail_gate_ff = -1
end
print tail_ff tankp_ff tankn_ff tail_gate_ff
.endc
