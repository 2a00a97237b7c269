* stage-1 schematic for stage1_sizes_other.tcl, with the damping network across the supply, Ld1 fed through an RC, and other sizes in the bias loop
.subckt lna_sky130_stage1 in out vdd vss ibias
Xinput_block feed in sky130_fd_pr__cap_mim_m3_1 w=4e-05 l=4e-05
XRbias bias feed vss sky130_fd_pr__res_xhigh_po_0p69 l=5e-06
XLg1 feed gate vss inductor2 w=8e-06 s=2e-06 d=0.0001 nr_r=3
XCex1 gate source sky130_fd_pr__cap_mim_m3_1 w=2e-05 l=2e-05
XM1 drain gate source vss sky130_fd_pr__nfet_01v8 w=6.4e-05 l=1.5e-07 nf=16
XLs1 source vss vss inductor2 w=6e-06 s=2e-06 d=6e-05 nr_r=2
XLd1 tank drain vss inductor2 w=6e-06 s=2e-06 d=0.0001 nr_r=4
Xtank_bypass tank vss sky130_fd_pr__cap_mim_m3_1 w=3e-05 l=3e-05
XRfeed vdd tank sky130_fd_pr__res_generic_po w=3e-06 l=1e-06
Xoutput_block drain out sky130_fd_pr__cap_mim_m3_1 w=1.2e-05 l=1.2e-05
XRout out vss sky130_fd_pr__res_generic_po w=2e-06 l=1.5e-05
XMreplica ibias bias vss vss sky130_fd_pr__nfet_01v8 w=1.2e-05 l=1.5e-07 nf=3
Xcompensation ibias bias sky130_fd_pr__cap_mim_m3_1 w=1.5e-05 l=1.5e-05
XRupper vdd target vss sky130_fd_pr__res_xhigh_po_0p69 l=6e-05
XRlower1 target divider1 vss sky130_fd_pr__res_xhigh_po_0p69 l=6e-05
XRlower2 divider1 divider2 vss sky130_fd_pr__res_xhigh_po_0p69 l=6e-05
XRlower3 divider2 divider3 vss sky130_fd_pr__res_xhigh_po_0p69 l=6e-05
XRlower4 divider3 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=6e-05
XMsense vdd ibias sense vss sky130_fd_pr__nfet_01v8 w=8e-06 l=1e-06 nf=2
XMreference vdd target reference vss sky130_fd_pr__nfet_01v8 w=8e-06 l=1e-06 nf=2
XMsense_sink sense nbias vss vss sky130_fd_pr__nfet_01v8 w=3e-06 l=2e-06 nf=1
XMreference_sink reference nbias vss vss sky130_fd_pr__nfet_01v8 w=3e-06 l=2e-06 nf=1
XMpair_sense mirror sense tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6e-05 l=2e-06 nf=2
XMpair_reference bias reference tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6e-05 l=2e-06 nf=2
XMload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=5e-06 l=2e-06 nf=1
XMload bias mirror vss vss sky130_fd_pr__nfet_01v8 w=5e-06 l=2e-06 nf=1
XMtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2e-05 l=1e-06 nf=3
XRstart vdd nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5e-05
XMnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=3e-06 l=2e-06 nf=1
XMpbias_sink pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=3e-06 l=2e-06 nf=1
XMpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5e-06 l=1e-06 nf=1
Xdecoupling vdd vss sky130_fd_pr__cap_mim_m3_1 w=2e-05 l=2e-05 m=4
Xdamping vdd damp sky130_fd_pr__cap_mim_m3_1 w=2e-05 l=2e-05 m=5
XRdamp damp vss sky130_fd_pr__res_generic_po w=4e-06 l=1e-06
.ends lna_sky130_stage1
