.subckt wide d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.0006 l=1.5e-07 nf=120 ad=87 as=88.45 pd=634.8 ps=645.38 m=2
.ends wide
