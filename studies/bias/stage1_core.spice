.subckt lna_sky130_stage1_core in out vdd vss bias
Xinput_block feed in sky130_fd_pr__cap_mim_m3_1 w=4.985e-05 l=4.985e-05
XRbias bias feed vss sky130_fd_pr__res_xhigh_po_0p69 l=3.2e-06
XLg1 feed gate vss inductor2 w=1.188e-05 s=1.6e-06 d=8.572e-05 nr_r=5
XCex1 gate source sky130_fd_pr__cap_mim_m3_1 w=4.85e-06 l=4.85e-06
XM1 m1_drain gate source vss sky130_fd_pr__nfet_01v8 w=0.00048 l=1.5e-07 nf=96 ad=69.6 as=71.05 pd=507.84 ps=518.42
Vm1 drain m1_drain 0
XLs1 source vss vss inductor2 w=4.925e-05 s=1.6e-06 d=0.00014008 nr_r=2
XLd1 tank drain vss inductor2 w=1.216e-05 s=1.6e-06 d=8.323e-05 nr_r=5
Xtank_bypass tank vss sky130_fd_pr__cap_mim_m3_1 w=7.056e-05 l=7.056e-05
XRfeed vdd tank sky130_fd_pr__res_generic_po w=4.82e-06 l=1e-06
Xoutput_block drain out sky130_fd_pr__cap_mim_m3_1 w=2.185e-05 l=2.185e-05
Xdecoupling vdd vss sky130_fd_pr__cap_mim_m3_1 w=2.929e-05 l=2.929e-05 m=6
Xdamping vdd damp sky130_fd_pr__cap_mim_m3_1 w=7.056e-05 l=7.056e-05 m=8
XRdamp damp vss sky130_fd_pr__res_generic_po w=1.607e-05 l=1e-06
.ends lna_sky130_stage1_core
