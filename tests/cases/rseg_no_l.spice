* vref_res, extracted by Magic
.subckt vref_res vss r1top gout vref
X0 r1top a_10_20# vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
X1 a_10_20# a_10_40# vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
X2 a_10_40# a_10_60# vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35
X3 a_10_60# vss vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
X4 a_30_20# gout vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=12
X5 a_30_40# a_30_20# vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35
+ l=12
X6 vref a_30_40# vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=12
X7 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
X8 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
C0 r1top vss 1.2e-15
C1 gout vss 0.9e-15
.ends vref_res
