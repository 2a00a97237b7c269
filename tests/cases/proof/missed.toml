[[spec]]
name = "gain_binding"
figure = "stage1_sp.s21_min_db"
min = 100
unit = "dB"
cell = "lna_sky130_stage1"

[[spec]]
name = "gain_stretch"
figure = "stage1_sp.s21_min_db"
min = 100
unit = "dB"
cell = "lna_sky130_stage1"
stretch = true

[[spec]]
name = "s11"
figure = "stage1_sp.s11_max_db"
max = -10
unit = "dB"
cell = "lna_sky130_stage1"
