[[spec]]
name = "stage1_s11"
figure = "stage1_sp.s11_max_db"
unit = "dB"
cell = "lna_sky130_stage1"
