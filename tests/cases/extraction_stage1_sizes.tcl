# The design's sizes with a spiral of each kind, for the extraction's test:
# Lg1 shielded, Ls1 plain and Ld1 stacked.
m1 {fingers 88 width 5e-6 l 1.5e-7}
replica {fingers 4 width 5e-6 l 1.5e-7}
input_block {w 4.985e-5 l 4.985e-5}
cex1 {w 4.85e-6 l 4.85e-6}
output_block {w 2.262e-5 l 2.262e-5}
decoupling {w 2.929e-5 l 2.929e-5 count 6}
damping {w 7.056e-5 l 7.056e-5 count 8}
damping_resistor {w 1.607e-5 l 1e-6}
tank_bypass {w 7.056e-5 l 7.056e-5}
feed_resistor {w 4.82e-6 l 1e-6}
output_shunt {w 1e-6 l 2.075e-5}
bias_resistor {l 3.2e-6}
lg1 {kind shield n 5 w 9.11e-6 s 1.6e-6 d 8.863e-5}
ls1 {kind plain n 2 w 4.059e-5 s 1.6e-6 d 0.00012432}
ld1 {kind stack n 5 w 8.94e-6 s 1.6e-6 d 9.063e-5}
