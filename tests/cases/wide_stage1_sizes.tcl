m1 {fingers 240 width 5e-6 l 1.5e-7 copies 2}
replica {fingers 4 width 5e-6 l 1.5e-7}
input_block {w 4.985e-5 l 4.985e-5}
cex1 {w 4.85e-6 l 4.85e-6}
output_block {w 2.186e-5 l 2.186e-5}
decoupling {w 2.929e-5 l 2.929e-5 count 6}
damping {w 7.056e-5 l 7.056e-5 count 8}
damping_resistor {w 1.607e-5 l 1e-6}
tank_bypass {w 7.056e-5 l 7.056e-5}
feed_resistor {w 4.82e-6 l 1e-6}
output_shunt {w 1e-6 l 2.075e-5}
bias_resistor {l 3.2e-6}
lg1 {n 5 w 1.188e-5 s 1.6e-6 d 8.572e-5 kind plain}
ls1 {n 2 w 4.929e-5 s 1.6e-6 d 0.00014002 kind plain}
ld1 {n 5 w 1.216e-5 s 1.6e-6 d 8.323e-5 kind plain}
