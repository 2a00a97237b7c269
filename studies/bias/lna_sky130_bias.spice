.subckt lna_sky130_bias vdd vss ibias bias
XMreplica ibias bias vss vss sky130_fd_pr__nfet_01v8 w=2e-05 l=1.5e-07 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
Xcompensation ibias bias sky130_fd_pr__cap_mim_m3_1 w=2e-05 l=2e-05
XRupper vdd target vss sky130_fd_pr__res_xhigh_po_0p69 l=9.6e-05
XRlower1 target divider1 vss sky130_fd_pr__res_xhigh_po_0p69 l=9.6e-05
XRlower2 divider1 divider2 vss sky130_fd_pr__res_xhigh_po_0p69 l=9.6e-05
XRlower3 divider2 divider3 vss sky130_fd_pr__res_xhigh_po_0p69 l=9.6e-05
XRlower4 divider3 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=9.6e-05
XMsense vdd ibias sense vss sky130_fd_pr__nfet_01v8 w=6e-06 l=2e-06 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMreference vdd target reference vss sky130_fd_pr__nfet_01v8 w=6e-06 l=2e-06 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsense_sink sense nbias vss vss sky130_fd_pr__nfet_01v8 w=4e-06 l=3e-06 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreference_sink reference nbias vss vss sky130_fd_pr__nfet_01v8 w=4e-06 l=3e-06 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpair_sense mirror sense tail tail sky130_fd_pr__pfet_01v8_lvt w=2.4e-05 l=3e-06 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMpair_reference bias reference tail tail sky130_fd_pr__pfet_01v8_lvt w=2.4e-05 l=3e-06 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=6e-06 l=3e-06 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMload bias mirror vss vss sky130_fd_pr__nfet_01v8 w=6e-06 l=3e-06 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8e-06 l=1.5e-06 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRstart vdd nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=4.7e-05
XMnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4e-06 l=3e-06 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpbias_sink pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4e-06 l=3e-06 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4e-06 l=1.5e-06 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends lna_sky130_bias
