[[spec]]
name = "stage1_s11"
figure = "stage1_sp.s11_max_db"
max = -10
cell = "lna_sky130_stage1"
at = {ibias_scale = [0.9, 1.1]
