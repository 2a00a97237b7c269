* S11 and noise figure of the stage on the replica bias and on an ideal gate bias at the same M1 current
.param ibias_scale=1
Vsupply vdd 0 {vdd}
Vreference_supply reference_supply 0 {vdd}
Ireference reference_gate 0 {100u*ibias_scale}
XPreference_diode reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=0.0004 l=4e-06 nf=40
XPreference ibias reference_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.0004 l=4e-06 nf=40
Vground vss 0 0
Xdut in out vdd vss ibias lna_sky130_stage1_replica
Vsource source 0 dc 0 ac 1
Rsource source in 50 noisy=0
Rload out 0 50 noisy=0
Videal ideal_bias 0 0.7
Xideal ideal_in ideal_out vdd vss ideal_bias lna_sky130_stage1_core
Videal_source ideal_source 0 dc 0 ac 1
Rideal_source ideal_source ideal_in 50 noisy=0
Rideal_load ideal_out 0 50 noisy=0
.control
op
let gate_v = v(xdut.bias)
alter videal dc = $&gate_v
op
let m1_ma = i(v.xdut.xcore.vm1)*1000
let ideal_m1_ma = i(v.xideal.vm1)*1000
print m1_ma ideal_m1_ma
ac lin 11 2400e6 2483.5e6
let s11_db = db(2*v(in)/v(source) - 1)
let ideal_s11_db = db(2*v(ideal_in)/v(ideal_source) - 1)
meas ac s11_max_db max s11_db
meas ac ideal_s11_max_db max ideal_s11_db
let s11_change_db = s11_max_db - ideal_s11_max_db
print s11_change_db
noise v(out) vsource lin 1 2441.75e6 2441.75e6
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let output_noise = onoise_spectrum
set nf = "$&nf_db"
set output_noise = "$&output_noise"
print nf_db
noise v(ideal_out) videal_source lin 1 2441.75e6 2441.75e6
let ideal_nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_change_db = $nf - ideal_nf_db
let network_share_pct = 100*($output_noise^2/onoise_spectrum^2 - 1)
print ideal_nf_db nf_change_db network_share_pct
.endc
.end
