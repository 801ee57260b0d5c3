InilockDivider operating point
.include ilfd_fixture.inc

.control
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 20
let startup_run = 0
let preset_code = -1
.endc

.include ilfd_measure.inc

.control
* operating point at the trimmed code, before the tank swings, with every node saved again
delete all
op
let sink_ma = 1000 * @m.xdut.xcore.xbias.xms.msky130_fd_pr__nfet_01v8[id]
let sink_drain_v = v(xdut.xcore.sink)
let sink_headroom_mv = 1000 * (v(xdut.xcore.sink) - @m.xdut.xcore.xbias.xms.msky130_fd_pr__nfet_01v8[vdsat])
let inject_vov_mv = 1000 * (v(xdut.xcore.xinject.gate) - v(xdut.xcore.sink) - @m.xdut.xcore.xinject.xmt.msky130_fd_pr__nfet_01v8[vth])
let pair_gm_ms = 1000 * @m.xdut.xcore.xpair.xmp.msky130_fd_pr__nfet_01v8[gm]
let ibias_pin_v = v(ibias)
let tail_drain_v = v(xdut.xcore.tail)
let buffer_sink_v = v(xdut.ibuf)
print sink_ma sink_drain_v sink_headroom_mv inject_vov_mv pair_gm_ms ibias_pin_v tail_drain_v buffer_sink_v

* gate swing against the pin, with 400 mVpp at the pin
let source = inj_vpp / 2
alter @vinj[sin] = [ 0 $&source 3.2e9 0 ]
save v(xdut.xcore.xinject.gate) v(inj)
tran $&tran_step 20n 0 $&tran_max
let late = time ge 15e-9
let gate = v(xdut.xcore.xinject.gate)
let gate_pp = spread(gate, late)
let pin_pp = spread(v(inj), late)
let gate_ratio = gate_pp / pin_pp
print gate_ratio
.endc
