.subckt lna_sky130_bias vdd vss ibias bias
XMreplica ibias bias vss vss sky130_fd_pr__nfet_01v8 w=2e-05 l=1.5e-07 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
Xcompensation ibias bias sky130_fd_pr__cap_mim_m3_1 w=2e-05 l=2e-05
XRupper vdd target vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4e-05
XRlower target vss vss sky130_fd_pr__res_xhigh_po_0p35 l=9.6e-05
XMsense vdd ibias sense vss sky130_fd_pr__nfet_01v8 w=4e-06 l=1.5e-06
XMreference vdd target reference vss sky130_fd_pr__nfet_01v8 w=4e-06 l=1.5e-06
XMsense_sink sense nbias vss vss sky130_fd_pr__nfet_01v8 w=2e-06 l=3e-06
XMreference_sink reference nbias vss vss sky130_fd_pr__nfet_01v8 w=2e-06 l=3e-06
XMpair_sense mirror sense tail tail sky130_fd_pr__pfet_01v8_lvt w=1.2e-05 l=2e-06 nf=2
XMpair_reference bias reference tail tail sky130_fd_pr__pfet_01v8_lvt w=1.2e-05 l=2e-06 nf=2
XMload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2e-06 l=3e-06
XMload bias mirror vss vss sky130_fd_pr__nfet_01v8 w=2e-06 l=3e-06
XMtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8e-06 l=1.5e-06 nf=2
XRstart vdd nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=4.7e-05
XMnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2e-06 l=3e-06
XMpbias_sink pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2e-06 l=3e-06
XMpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4e-06 l=1.5e-06
.ends lna_sky130_bias
