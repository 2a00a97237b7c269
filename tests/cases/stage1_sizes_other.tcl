# other stage-1 sizes for the layout tests: every part of stage1_sizes.tcl changed, and both optional networks
m1 {fingers 16 width 4e-06 l 1.5e-07}
replica {fingers 3 width 4e-06 l 1.5e-07}
input_block {w 4e-05 l 4e-05}
cex1 {w 2e-05 l 2e-05}
output_block {w 1.2e-05 l 1.2e-05}
decoupling {w 2e-05 l 2e-05 count 4}
output_shunt {w 2e-06 l 1.5e-05}
bias_resistor {l 5e-06}
lg1 {n 3 w 8e-06 s 2e-06 d 0.0001 kind plain}
ls1 {n 2 w 6e-06 s 2e-06 d 6e-05 kind plain}
ld1 {n 4 w 6e-06 s 2e-06 d 0.0001 kind plain}
damping {w 2e-05 l 2e-05 count 5}
damping_resistor {w 4e-06 l 1e-06}
tank_bypass {w 3e-05 l 3e-05}
feed_resistor {w 3e-06 l 1e-06}
