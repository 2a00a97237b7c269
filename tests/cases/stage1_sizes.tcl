m1 {fingers 24 width 5e-06 l 1.5e-07}
replica {fingers 2 width 5e-06 l 1.5e-07}
input_block {w 5e-05 l 5e-05}
cex1 {w 1e-05 l 1e-05}
output_block {w 1.5e-05 l 1.5e-05}
decoupling {w 3e-05 l 3e-05 count 6}
output_shunt {w 1e-06 l 2e-05}
bias_resistor {l 3.45e-06}
lg1 {n 4 w 1e-05 s 2e-06 d 0.00012 kind plain}
ls1 {n 1 w 1e-05 s 2e-06 d 0.0001 kind plain}
ld1 {n 3 w 8e-06 s 2e-06 d 0.00011 kind plain}
