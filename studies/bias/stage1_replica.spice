.subckt lna_sky130_stage1_replica in out vdd vss ibias
Xcore in out vdd vss bias lna_sky130_stage1_core
Xbias vdd vss ibias bias lna_sky130_bias
.ends lna_sky130_stage1_replica
