[[bench]]
name = "stage1_sp"
deck = "designs/sky130_2.4/stage1_sp.sp"

[[spec]]
name = "s11"
figure = "sp.s11_max_db"
max = -10
cell = "lna_sky130"
