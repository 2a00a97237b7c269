* step of 1 uA on ibias against the step response that the broken loop predicts
.param ibias_scale=1
.option reltol=1e-6 abstol=1e-15 vntol=1e-10
Vsupply vdd 0 {vdd}
Vreference_supply reference_supply 0 {vdd}
Vground vss 0 0

Ireference reference_gate 0 {100u*ibias_scale}
XPreference_diode reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=0.0004 l=4e-06 nf=40
XPreference ibias reference_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.0004 l=4e-06 nf=40
Cadded ibias 0 1p
Istep 0 ibias dc 0 ac 0 pwl(0 0 1u 0 1.001u 1u)
Xdut in out vdd vss ibias lna_sky130_stage1_replica
Rin in 0 50
Rout out 0 50

Iloop_reference loop_gate 0 {100u*ibias_scale}
XPloop_diode loop_gate loop_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=0.0004 l=4e-06 nf=40
XPloop loop_ibias loop_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.0004 l=4e-06 nf=40
Cloop_added loop_ibias 0 1p
Iloop 0 loop_ibias dc 0 ac 0
Vdrive drive 0 dc 0 ac 0
Xloop loop_in loop_out vdd vss loop_ibias drive lna_sky130_stage1_replica_broken
Rloop_in loop_in 0 50
Rloop_out loop_out 0 50

.control
save v(ibias) v(xdut.bias) i(v.xdut.xcore.vm1) v(loop_ibias) v(xloop.bias) v(xloop.xbias.sense_gate) i(v.xloop.xcore.vm1)
op
let before_ibias = v(ibias)
let before_bias = v(xdut.bias)
let before_m1 = i(v.xdut.xcore.vm1)

* closed loop, current into ibias
alter istep acmag=1
ac lin 40000 2.5e3 200e6
let closed_ibias = v(ibias)
alter istep acmag=0

* broken loop, driven at the gate of the sense follower
alter vdrive acmag=1
ac lin 40000 2.5e3 200e6
let loop = -v(loop_ibias)/v(xloop.xbias.sense_gate)
let gate_to_bias = v(xloop.bias)/v(xloop.xbias.sense_gate)
let gate_to_m1 = i(v.xloop.xcore.vm1)/v(xloop.xbias.sense_gate)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0
meas ac crossing_deg find loop_deg when loop_db=0
let margin_deg = 180 + crossing_deg
print margin_deg
alter vdrive acmag=0

* broken loop, current into ibias
alter iloop acmag=1
ac lin 40000 2.5e3 200e6
let open_ibias = v(loop_ibias)
let open_bias = v(xloop.bias)
let open_m1 = i(v.xloop.xcore.vm1)
let loop = ac2.loop
let gate_to_bias = ac2.gate_to_bias
let gate_to_m1 = ac2.gate_to_m1
let predicted = open_ibias/(1 + loop)
let loading_error_db = vecmax(abs(db(predicted) - db(ac1.closed_ibias)))
print loading_error_db

* the loop gain scaled, and with an extra pole in the amplifier placed for
* 60 and 45 degrees; each comes with its factor on the amplifier's path
let double = 2*loop
let half = loop/2
let factor_loop = loop/loop
let factor_double = 2*factor_loop
let factor_half = factor_loop/2
foreach target 60 45
  let low = ln(1e5)
  let high = ln(1e10)
  repeat 40
    let pole = exp((low + high)/2)
    let trial = loop/(1 + j(frequency/pole))
    let crossing = mean(mag(trial) gt 1)*length(frequency)
    let margin = 180 + 180/pi*cph(trial)[crossing]
    if margin gt $target
      let high = ln(pole)
    else
      let low = ln(pole)
    end
  end
  let margin$target = trial
  let factor_margin$target = 1/(1 + j(frequency/pole))
  let pole$target = pole
end
let swapped_final = real(open_ibias[0]/(1 - loop[0]))
print pole60 pole45 swapped_final

* step responses per ampere by the sine transform of the real part
let omega = 2*pi*real(frequency)
let width = omega[1] - omega[0]
let count = 1200
let time_step = 1e-9
foreach name loop double half margin60 margin45
  let ibias_response = open_ibias/(1 + $name)
  let ibias_part = real(ibias_response)/omega
  let bias_part = real(open_bias + factor_$name*gate_to_bias*ibias_response)/omega
  let m1_part = real(open_m1 + factor_$name*gate_to_m1*ibias_response)/omega
  let ibias_step = vector(count)*0
  let bias_step = vector(count)*0
  let m1_step = vector(count)*0
  let k = 1
  while k lt count
    let kernel = sin(omega*k*time_step)
    let ibias_step[k] = 2/pi*width*mean(ibias_part*kernel)*length(omega)
    let bias_step[k] = 2/pi*width*mean(bias_part*kernel)*length(omega)
    let m1_step[k] = 2/pi*width*mean(m1_part*kernel)*length(omega)
    let k = k + 1
  end
  let ibias_$name = ibias_step
  let bias_$name = bias_step
  let m1_$name = m1_step
end

* the transient, from the step onwards on the same time grid
tran 1n 2.3u 0 1n
linearize v(ibias) v(xdut.bias) i(v.xdut.xcore.vm1)
let ibias_measured = (v(ibias) - op1.before_ibias)/1e-6
let bias_measured = (v(xdut.bias) - op1.before_bias)/1e-6
let m1_measured = (i(v.xdut.xcore.vm1) - op1.before_m1)/1e-6
let start = 1000
let ibias_step = vector(ac3.count)*0
let bias_step = vector(ac3.count)*0
let m1_step = vector(ac3.count)*0
let k = 0
while k lt ac3.count
  let ibias_step[k] = ibias_measured[start + k]
  let bias_step[k] = bias_measured[start + k]
  let m1_step[k] = m1_measured[start + k]
  let k = k + 1
end
let bias_final = bias_step[ac3.count - 1]
let bias_overshoot_pct = 100*(vecmax(bias_step)/bias_final - 1)
let m1_final = m1_step[ac3.count - 1]
let m1_overshoot_pct = 100*(vecmax(m1_step)/m1_final - 1)
print bias_final bias_overshoot_pct m1_final m1_overshoot_pct

* peak, its time, the final value and the undershoot after the peak of
* V(ibias), and the distance of each prediction from the transient
let ibias_measured = ibias_step
foreach name loop double half margin60 margin45
  let ibias_$name = ac3.ibias_$name
end
let index = vector(ac3.count)
foreach name measured loop double half margin60 margin45
  let series = ibias_$name
  let peak = vecmax(series)
  let top = mean((series ge peak)*index)*length(index)
  let final = series[ac3.count - 1]
  let difference = series - ibias_measured
  let ibias_peak_$name = peak
  let ibias_peak_s_$name = top*1e-9
  let ibias_final_$name = final
  let ibias_undershoot_pct_$name = -100*vecmin((series - final)*(index gt top))/peak
  let ibias_error_pct_$name = 100*sqrt(mean(difference*difference))/ibias_peak_measured
  print ibias_peak_$name ibias_peak_s_$name ibias_final_$name ibias_undershoot_pct_$name ibias_error_pct_$name
end
foreach name loop double half margin60 margin45
  let series = ac3.bias_$name
  let bias_overshoot_pct_$name = 100*(vecmax(series)/series[ac3.count - 1] - 1)
  let series = ac3.m1_$name
  let m1_overshoot_pct_$name = 100*(vecmax(series)/series[ac3.count - 1] - 1)
  print bias_overshoot_pct_$name m1_overshoot_pct_$name
end
wrdata steps.txt ibias_step ac3.ibias_loop ac3.ibias_margin60 ac3.ibias_margin45 m1_step ac3.m1_loop ac3.m1_margin60 ac3.m1_margin45
.endc
.end
