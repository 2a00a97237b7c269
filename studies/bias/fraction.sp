* M1's current on an ideal replica loop, for choosing the fraction
.param ibias_scale=1 fraction=0.8
Vsupply vdd 0 {vdd}
Vdrain replica_drain 0 {fraction*vdd}
XMreplica replica_drain bias 0 0 sky130_fd_pr__nfet_01v8 w=2e-05 l=1.5e-07 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* the copy of the replica's current closes an ideal loop on bias that makes
* the replica carry the reference exactly at its fixed drain voltage
Iset 0 bias {100u*ibias_scale}
Fcopy 0 bias Vdrain 1
Rleak bias 0 1e9
Xdut in out vdd 0 bias lna_sky130_stage1_core
Rin in 0 50
Rout out 0 50
.control
op
let m1_ma = i(v.xdut.vm1)*1000
let rise = -i(v.xdut.vm1)/(24*i(vdrain))
print m1_ma rise
.endc
.end
