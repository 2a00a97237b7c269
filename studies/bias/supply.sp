* regulation of the replica drain as the supply falls below its range
.param ibias_scale=1 fraction=0.8
Vsupply vdd 0 {vdd}
Vreference_supply reference_supply 0 {vdd}
Ireference reference_gate 0 {100u*ibias_scale}
XPreference_diode reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=0.0004 l=4e-06 nf=40
XPreference ibias reference_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.0004 l=4e-06 nf=40
Vground vss 0 0
Vfraction fraction 0 {fraction}
Xdut in out vdd vss ibias lna_sky130_stage1_replica
Rin in 0 50
Rout out 0 50
.control
op
let fraction = v(fraction)
foreach centivolts 155 150 145 140 135 130 125
  let supply = $centivolts/100
  alter vsupply dc = $&supply
  alter vreference_supply dc = $&supply
  op
  let error_mv_$centivolts = (v(ibias) - op1.fraction*v(vdd))*1000
  print error_mv_$centivolts
end
.endc
.end
