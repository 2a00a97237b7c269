* operating point of the stage on the replica bias
.param ibias_scale=1 fraction=0.8
Vsupply vdd 0 {vdd}
Vreference_supply reference_supply 0 {vdd}
Ireference reference_gate 0 {100u*ibias_scale}
XPreference_diode reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=0.0004 l=4e-06 nf=40
XPreference reference_drain reference_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.0004 l=4e-06 nf=40
Vreference_probe reference_drain ibias 0
Vground vss 0 0
Vtarget target 0 {fraction*vdd}
Xdut in out vdd vss ibias lna_sky130_stage1_replica
Rin in 0 50
Rout out 0 50
.control
op
let m1_ma = i(v.xdut.xcore.vm1)*1000
let ibias_v = v(ibias)
let bias_v = v(xdut.bias)
let headroom_v = v(vdd) - v(ibias)
let error_mv = (v(ibias) - v(target))*1000
let offset_mv = (v(ibias) - v(xdut.xbias.target))*1000
let divider_mv = (v(xdut.xbias.target) - v(target))*1000
let reference_ua = i(vreference_probe)*1e6
let extra_ua = -i(vsupply)*1e6 - reference_ua - m1_ma*1000
print m1_ma ibias_v bias_v headroom_v error_mv offset_mv divider_mv reference_ua extra_ua
.endc
.end
