* current and saturation margin of every transistor of the bias network
.param ibias_scale=1
Vsupply vdd 0 {vdd}
Vreference_supply reference_supply 0 {vdd}
Ireference reference_gate 0 {100u*ibias_scale}
XPreference_diode reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=0.0004 l=4e-06 nf=40
XPreference ibias reference_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.0004 l=4e-06 nf=40
Vground vss 0 0
Xdut in out vdd vss ibias lna_sky130_stage1_replica
Rin in 0 50
Rout out 0 50
.control
op
let least_v = 10
let replica_v = abs(@m.xdut.xbias.xmreplica.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmreplica.msky130_fd_pr__nfet_01v8[vdsat])
let replica_ua = abs(@m.xdut.xbias.xmreplica.msky130_fd_pr__nfet_01v8[id])*1e6
let least_v = least_v*(least_v le replica_v) + replica_v*(least_v gt replica_v)
let sense_v = abs(@m.xdut.xbias.xmsense.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmsense.msky130_fd_pr__nfet_01v8[vdsat])
let sense_ua = abs(@m.xdut.xbias.xmsense.msky130_fd_pr__nfet_01v8[id])*1e6
let least_v = least_v*(least_v le sense_v) + sense_v*(least_v gt sense_v)
let reference_v = abs(@m.xdut.xbias.xmreference.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmreference.msky130_fd_pr__nfet_01v8[vdsat])
let reference_ua = abs(@m.xdut.xbias.xmreference.msky130_fd_pr__nfet_01v8[id])*1e6
let least_v = least_v*(least_v le reference_v) + reference_v*(least_v gt reference_v)
let sense_sink_v = abs(@m.xdut.xbias.xmsense_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmsense_sink.msky130_fd_pr__nfet_01v8[vdsat])
let sense_sink_ua = abs(@m.xdut.xbias.xmsense_sink.msky130_fd_pr__nfet_01v8[id])*1e6
let least_v = least_v*(least_v le sense_sink_v) + sense_sink_v*(least_v gt sense_sink_v)
let reference_sink_v = abs(@m.xdut.xbias.xmreference_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmreference_sink.msky130_fd_pr__nfet_01v8[vdsat])
let reference_sink_ua = abs(@m.xdut.xbias.xmreference_sink.msky130_fd_pr__nfet_01v8[id])*1e6
let least_v = least_v*(least_v le reference_sink_v) + reference_sink_v*(least_v gt reference_sink_v)
let pair_sense_v = abs(@m.xdut.xbias.xmpair_sense.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmpair_sense.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_sense_ua = abs(@m.xdut.xbias.xmpair_sense.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let least_v = least_v*(least_v le pair_sense_v) + pair_sense_v*(least_v gt pair_sense_v)
let pair_reference_v = abs(@m.xdut.xbias.xmpair_reference.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmpair_reference.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_reference_ua = abs(@m.xdut.xbias.xmpair_reference.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let least_v = least_v*(least_v le pair_reference_v) + pair_reference_v*(least_v gt pair_reference_v)
let load_diode_v = abs(@m.xdut.xbias.xmload_diode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmload_diode.msky130_fd_pr__nfet_01v8[vdsat])
let load_diode_ua = abs(@m.xdut.xbias.xmload_diode.msky130_fd_pr__nfet_01v8[id])*1e6
let least_v = least_v*(least_v le load_diode_v) + load_diode_v*(least_v gt load_diode_v)
let load_v = abs(@m.xdut.xbias.xmload.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmload.msky130_fd_pr__nfet_01v8[vdsat])
let load_ua = abs(@m.xdut.xbias.xmload.msky130_fd_pr__nfet_01v8[id])*1e6
let least_v = least_v*(least_v le load_v) + load_v*(least_v gt load_v)
let tail_v = abs(@m.xdut.xbias.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let tail_ua = abs(@m.xdut.xbias.xmtail.msky130_fd_pr__pfet_01v8[id])*1e6
let least_v = least_v*(least_v le tail_v) + tail_v*(least_v gt tail_v)
let nbias_v = abs(@m.xdut.xbias.xmnbias.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmnbias.msky130_fd_pr__nfet_01v8[vdsat])
let nbias_ua = abs(@m.xdut.xbias.xmnbias.msky130_fd_pr__nfet_01v8[id])*1e6
let least_v = least_v*(least_v le nbias_v) + nbias_v*(least_v gt nbias_v)
let pbias_sink_v = abs(@m.xdut.xbias.xmpbias_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmpbias_sink.msky130_fd_pr__nfet_01v8[vdsat])
let pbias_sink_ua = abs(@m.xdut.xbias.xmpbias_sink.msky130_fd_pr__nfet_01v8[id])*1e6
let least_v = least_v*(least_v le pbias_sink_v) + pbias_sink_v*(least_v gt pbias_sink_v)
let pbias_v = abs(@m.xdut.xbias.xmpbias.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmpbias.msky130_fd_pr__pfet_01v8[vdsat])
let pbias_ua = abs(@m.xdut.xbias.xmpbias.msky130_fd_pr__pfet_01v8[id])*1e6
let least_v = least_v*(least_v le pbias_v) + pbias_v*(least_v gt pbias_v)
print replica_v sense_v reference_v sense_sink_v reference_sink_v pair_sense_v pair_reference_v load_diode_v load_v tail_v nbias_v pbias_sink_v pbias_v
print replica_ua sense_ua reference_ua sense_sink_ua reference_sink_ua pair_sense_ua pair_reference_ua load_diode_ua load_ua tail_ua nbias_ua pbias_sink_ua pbias_ua
print least_v
.endc
.end
