* power-up of the stage on the replica bias from a supply and reference ramp
.param ibias_scale=1 ramp=5n stop=20u
Vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vreference_supply reference_supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Ireference reference_gate 0 dc {100u*ibias_scale} pwl(0 0 {ramp} {100u*ibias_scale})
XPreference_diode reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=0.0004 l=4e-06 nf=40
XPreference ibias reference_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.0004 l=4e-06 nf=40
Vground vss 0 0
Vstop stop 0 {stop}
Xdut in out vdd vss ibias lna_sky130_stage1_replica
Rin in 0 50
Rout out 0 50
.control
save i(v.xdut.xcore.vm1) v(ibias) v(xdut.bias) v(xdut.xbias.target) v(xdut.xbias.divider1) v(xdut.xbias.divider2) v(xdut.xbias.divider3) v(xdut.xbias.sense) v(xdut.xbias.reference) v(xdut.xbias.tail) v(xdut.xbias.mirror) v(xdut.xbias.nbias) v(xdut.xbias.pbias) v(stop)
op
let m1_op = i(v.xdut.xcore.vm1)
let ibias_op = v(ibias)
let bias_op = v(xdut.bias)
let stop_s = v(stop)
let step_s = v(stop)/20000
let most_s = v(stop)/2000
tran $&step_s $&stop_s 0 $&most_s
let m1_error = abs(i(v.xdut.xcore.vm1)/op1.m1_op - 1)
let ibias_error = abs(v(ibias) - op1.ibias_op)
let bias_error = abs(v(xdut.bias) - op1.bias_op)
meas tran m1_settled_s when m1_error=0.01 cross=last
meas tran ibias_settled_s when ibias_error=1e-3 cross=last
meas tran bias_settled_s when bias_error=1e-3 cross=last
let last = length(time) - 1
let m1_final_pct = 100*(i(v.xdut.xcore.vm1)[last]/op1.m1_op - 1)
print m1_final_pct

* for all nodes of the bias network, the last time that one is more than
* 1 mV from its operating point, and the largest distance at the end
let block_settled_s = 0
let block_final_mv = 0
foreach node ibias xdut.bias xdut.xbias.target xdut.xbias.divider1 xdut.xbias.divider2 xdut.xbias.divider3 xdut.xbias.sense xdut.xbias.reference xdut.xbias.tail xdut.xbias.mirror xdut.xbias.nbias xdut.xbias.pbias
  setplot op1
  let value = v($node)
  set value = "$&value"
  setplot tran1
  let error = abs(v($node) - $value)
  meas tran settled when error=1e-3 cross=last
  if settled gt block_settled_s
    let block_settled_s = settled
  end
  let distance = 1000*error[last]
  if distance gt block_final_mv
    let block_final_mv = distance
  end
end
print block_settled_s block_final_mv
.endc
.end
