* loop gain of the replica bias with 1 pF added on ibias
.param ibias_scale=1
Vsupply vdd 0 {vdd}
Vreference_supply reference_supply 0 {vdd}
Ireference reference_gate 0 {100u*ibias_scale}
XPreference_diode reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=0.0004 l=4e-06 nf=40
XPreference ibias reference_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.0004 l=4e-06 nf=40
Cadded ibias 0 1p
Vground vss 0 0
Vdrive drive 0 dc 0 ac 1
Xdut in out vdd vss ibias drive lna_sky130_stage1_replica_broken
Rin in 0 50
Rout out 0 50
.control
op
ac dec 100 1e3 1e10
let loop = -v(ibias)/v(xdut.xbias.sense_gate)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac dc_gain_db find gain_db at=1e3
meas ac unity_hz when gain_db=0
meas ac crossing_deg find phase_deg when gain_db=0
let margin_deg = 180 + crossing_deg
print margin_deg
.endc
.end
